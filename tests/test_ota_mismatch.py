from __future__ import annotations

import math
from pathlib import Path

import pytest

from eritile.ota_mismatch import (
    BENCH,
    CORNERS,
    DECK,
    FIGURES,
    HEADER,
    POST_LOG,
    SPICEINIT,
    MismatchError,
    Sample,
    check_deck,
    check_output,
    document,
    outside,
    outside_sentence,
    read_samples,
    sample_figures,
    spread,
)

FAST, SLOW = CORNERS
POST = "\n".join(f"{name} = {value:.6e}" for name, value in zip(FIGURES, (112.3, -0.3, 2.5, -0.04, 2.8))) + "\n"


def deck(process: str = "ff", seed: int = 1, temperature: str = "-40", supply: str = "1.32") -> str:
    return (
        "* run at ff, 1.32 V, -40 C, res bcs, cap bcs\n"
        f".lib /kit/models/cornerMOSlv.lib mos_{process}_mismatch\n"
        ".lib /kit/models/cornerRES.lib res_bcs_mismatch\n"
        f".option seed={seed} \n"
        f".temp {temperature}\n"
        f".param vdd={supply}\n"
        ".end\n"
        f".param vdd={supply}\n"
    )


def run_folder(root: Path, count: int = 3) -> Path:
    (root / SPICEINIT).parent.mkdir(parents=True)
    (root / SPICEINIT).write_text("set ng_nomodcheck\nset num_threads=1\n")
    for seed in range(1, count + 1):
        folder = root / "spec" / BENCH / f"fast_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / DECK).write_text(deck(seed=seed))
        (folder / POST_LOG).write_text(POST)
    return root


def sample(seed: int, differential: float, one_side: float = 0.0) -> Sample:
    figures = dict(zip(FIGURES, (110.0, differential, one_side, 0.0, one_side - differential)))
    return Sample(seed, figures)


# figures of a sample

def test_sample_figures() -> None:
    found = sample_figures(POST, "post.log")
    assert found == pytest.approx(dict(zip(FIGURES, (112.3, -0.3, 2.5, -0.04, 2.8))), rel=1e-12)


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure(name: str) -> None:
    text = "".join(line for line in POST.splitlines(keepends=True) if not line.startswith(f"{name} ="))
    with pytest.raises(MismatchError, match=f"post.log: .*no printed value of {name}"):
        sample_figures(text, "post.log")


@pytest.mark.parametrize("value", ["-3.000000e-01%", "nan", "-3.0e--01", ""])
def test_garbled_figure(value: str) -> None:
    text = POST.replace("go_pct = -3.000000e-01", f"go_pct = {value}")
    with pytest.raises(MismatchError, match="go_pct"):
        sample_figures(text, "post.log")


def test_figure_printed_twice() -> None:
    with pytest.raises(MismatchError, match="2 times"):
        sample_figures(POST + "g_us = 1.0\n", "post.log")


# decks

def test_deck_at_the_corner() -> None:
    check_deck(deck(seed=7), FAST, 7, "run.sp")
    check_deck(deck("ss", 3, "125", "1.08"), SLOW, 3, "run.sp")


@pytest.mark.parametrize("text, what", [
    (deck(seed=2), "seed"),
    (deck(process="tt"), "MOS library"),
    (deck().replace("mos_ff_mismatch", "mos_ff"), "MOS library"),
    (deck(temperature="125"), "temperature"),
    (deck(supply="1.08"), "supply"),
    (deck().replace(".option seed=1 \n", ""), "seed"),
])
def test_deck_elsewhere(text: str, what: str) -> None:
    with pytest.raises(MismatchError, match=f"the {what} reads"):
        check_deck(text, FAST, 1, "run.sp")


# run folders

def test_read_samples(tmp_path: Path) -> None:
    samples = read_samples(run_folder(tmp_path), FAST, 3)
    assert [item.seed for item in samples] == [1, 2, 3]
    assert samples[2].figures["go_one_side_pct"] == pytest.approx(2.5, rel=1e-12)


@pytest.mark.parametrize("name", [DECK, POST_LOG])
def test_sample_file_missing(tmp_path: Path, name: str) -> None:
    root = run_folder(tmp_path)
    (root / "spec" / BENCH / "fast_sample_2" / name).unlink()
    with pytest.raises(MismatchError, match="fast_sample_2.* is missing"):
        read_samples(root, FAST, 3)


def test_sample_folder_missing(tmp_path: Path) -> None:
    with pytest.raises(MismatchError, match="fast_sample_4.* is missing"):
        read_samples(run_folder(tmp_path), FAST, 4)


def test_threads_not_set(tmp_path: Path) -> None:
    root = run_folder(tmp_path)
    (root / SPICEINIT).write_text("set ng_nomodcheck\n")
    with pytest.raises(MismatchError, match="num_threads=1"):
        read_samples(root, FAST, 3)


# signoff sim output

ROWS = (
    "row ota_g_over_go, met on the schematic: 0.65 % (at least -1, at most 1) at slow temp=125 vdd=1.08\n"
    "row ota_supply_typical, {state} on the schematic: 94.58 uA (at most 90) at slow\n"
    "Not a sign-off.\n"
)


def test_expected_miss_at_slow() -> None:
    check_output(ROWS.format(state="missed"), 1, SLOW)
    check_output(ROWS.format(state="met"), 0, SLOW)


@pytest.mark.parametrize("text, code, message", [
    (ROWS.format(state="missed"), 0, "exited with 0"),
    (ROWS.format(state="met"), 1, "exited with 1"),
    (ROWS.format(state="met"), 2, "exited with 2"),
    (ROWS.format(state="void"), 0, "can't read"),
    ("Not a sign-off.\n", 0, "printed no row"),
])
def test_output_refused(text: str, code: int, message: str) -> None:
    with pytest.raises(MismatchError, match=message):
        check_output(text, code, SLOW)


def test_typical_supply_miss_at_fast() -> None:
    with pytest.raises(MismatchError, match="missed ota_supply_typical"):
        check_output(ROWS.format(state="missed"), 1, FAST)


def test_other_miss_at_slow() -> None:
    text = ROWS.format(state="missed").replace("ota_g_over_go, met", "ota_g_over_go, missed")
    with pytest.raises(MismatchError, match="missed ota_g_over_go"):
        check_output(text, 1, SLOW)


# statistics

@pytest.mark.parametrize("values", [[0.4, -1.6, 2.3, 0.1], [2.3, 0.1, 0.4, -1.6]])
def test_least_and_greatest(values: list[float]) -> None:
    found = spread(values)
    assert found.least == -1.6
    assert found.greatest == 2.3
    # deviations from the mean of 0.3 square to 7.66, over n - 1
    assert found.sigma == pytest.approx(math.sqrt(7.66 / 3), rel=1e-12)
    assert found.outside == 2


@pytest.mark.parametrize("value, past", [(1.001, 1), (-1.001, 1), (0.999, 0), (-0.999, 0), (1.0, 0), (-1.0, 0)])
def test_count_past_one_percent(value: float, past: int) -> None:
    assert outside([0.2, value, -0.5]) == past


def test_too_few_for_sigma() -> None:
    with pytest.raises(MismatchError, match="too few"):
        spread([0.5])


# page

def test_samples_outside_are_listed() -> None:
    samples = [sample(1, 0.5), sample(2, -1.04), sample(3, 1.2), sample(4, 1.0)]
    assert outside_sentence(samples) == (
        "The differential go/G lies outside ±1 % (\\|G/go\\| below 100) in 2 samples:"
        " seed 2 at −1.04 %, seed 3 at +1.20 %."
    )


def test_no_sample_outside() -> None:
    assert "Every sample" in outside_sentence([sample(1, 0.5), sample(2, -0.99)])


def test_document() -> None:
    samples = [sample(1, -0.3, 2.5), sample(2, -0.5, -1.2), sample(3, 1.01, 0.2)]
    text = document({"fast": samples, "slow": samples}, "ngspice-45")
    assert text.startswith(".. Generated by `make ota-mismatch`")
    assert "do not edit" in text.splitlines()[0]
    assert "Fast corner: ff, bcs, −40 °C, 1.32 V" in text
    assert "Slow corner: ss, wcs, 125 °C, 1.08 V" in text
    assert text.count("seed 3 at +1.01 %") == 2
    assert text.count("     - 2 of 3\n     - 1 of 3\n") == 2


def test_committed_page() -> None:
    lines = (Path(__file__).resolve().parents[1] / "doc" / "ota_mismatch.rst").read_text().splitlines()
    assert lines[0] == HEADER
    assert lines[2] == "OTA mismatch samples"
