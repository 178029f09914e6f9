from __future__ import annotations

import dataclasses
from collections import Counter
from pathlib import Path

import pytest

from eritile import bench_post, ota_study
from eritile.build import build
from eritile.cli import main
from eritile.netlist import Instance, spice_deck, subcircuit
from eritile.ota_study import TYPICAL, bench_text, corner_lines, ngspice_runner, operating_values, study_deck
from eritile.pdk import kit_root
from eritile.spice import printed_value, run_ngspice
from eritile.tile import Device, Edge, Tile, TileError
from eritile.tiles.cgm_bias import CHOSEN as BIAS
from eritile.tiles.ota import CHOSEN, PLAIN, OtaSizes, ota
from eritile.tiles.schematic import NMOS, PMOS, RPPD, TAIL_UNIT, Mos
from eritile.tiles.wiring import ota_standin

PORT_ORDER = ("IN_P", "IN_N", "OUT_P", "OUT_N", "VSS", "VDD", "VBN", "VCM")
EDGES = {
    "IN_P": Edge.BOTTOM,
    "IN_N": Edge.BOTTOM,
    "OUT_P": Edge.TOP,
    "OUT_N": Edge.TOP,
    "VSS": Edge.RIGHT,
    "VDD": Edge.RIGHT,
    "VBN": Edge.RIGHT,
    "VCM": Edge.RIGHT,
}
OUTPUTS = ("OUT_P", "OUT_N")
CANDIDATES = {"plain": PLAIN, "chosen": CHOSEN}

UNIT_WIDTH, UNIT_LENGTH, UNIT_FINGERS = TAIL_UNIT
UNIT = (("w", f"{UNIT_WIDTH:g}u"), ("l", f"{UNIT_LENGTH:g}u"), ("ng", str(UNIT_FINGERS)))
CHOSEN_UNITS = {"SP": 16, "SN": 16, "SSA": 2, "SSB": 2, "VCP": 2}
PLAIN_UNITS = {"SP": 16, "SN": 16, "SSA": 2, "SSB": 2}

HOLD_HENRY = 1.0
INJECTED = 1e-6
STRIP_VOLTS = 0.1
REFERENCE_CURRENT = "@n.xbias.xmn1.nsg13_lv_nmos[ids]"


def mos_key(device: Device, quantity: str) -> str:
    return f"@n.xdut.x{device.name.lower()}.n{device.model}[{quantity}]"


def tails(tile: Tile, source: str) -> list[Device]:
    return [device for device in tile.devices if device.nodes[:2] == (source, "VBN")]


def named(tile: Tile, name: str) -> Device:
    (found,) = [candidate for candidate in tile.devices if candidate.name == name]
    return found


# tile description

@pytest.mark.parametrize("sizes", [CHOSEN, PLAIN], ids=["chosen", "plain"])
def test_ports_on_the_edges(sizes: OtaSizes) -> None:
    tile = ota(sizes)
    assert tile.ports == ota_standin(name="ota").ports
    edges: dict[str, set[Edge]] = {}
    for port in tile.ports:
        edges.setdefault(port.net, set()).add(port.edge)
    assert edges == {net: {edge} for net, edge in EDGES.items()}


@pytest.mark.parametrize("sizes", [CHOSEN, PLAIN], ids=["chosen", "plain"])
def test_port_order(sizes: OtaSizes) -> None:
    tile = ota(sizes)
    assert subcircuit(tile).ports == PORT_ORDER
    assert f".subckt ota {' '.join(PORT_ORDER)}\n" in spice_deck(tile)


@pytest.mark.parametrize("sizes", [CHOSEN, PLAIN], ids=["chosen", "plain"])
def test_instances(sizes: OtaSizes) -> None:
    tile = ota(sizes)
    for item in tile.devices:
        assert "m" not in {key.lower() for key, _ in item.parameters}, item.name
        if item.model == NMOS:
            assert item.nodes[3] == "VSS", item.name
        elif item.model == PMOS:
            assert item.nodes[3] == "VDD", item.name
        else:
            assert item.model == RPPD and item.nodes[2] == "VSS", item.name
    for line in spice_deck(tile).splitlines()[2:-1]:
        assert not any(word.lower().startswith("m=") for word in line.split()), line


@pytest.mark.parametrize("sizes, units", [(CHOSEN, CHOSEN_UNITS), (PLAIN, PLAIN_UNITS)], ids=["chosen", "plain"])
def test_currents_at_vbn(sizes: OtaSizes, units: dict[str, int]) -> None:
    drains: Counter[str] = Counter()
    chain = []
    for item in ota(sizes).devices:
        if "VBN" not in item.nodes:
            continue
        assert item.model == NMOS and item.nodes.count("VBN") == 1 and item.nodes[1] == "VBN", item.name
        if item.parameters == UNIT and item.nodes[2] == "VSS":
            drains[item.nodes[0]] += 1
        else:
            chain.append(item)
    assert drains == Counter(units)

    # the cancelling tail: short devices in series from SX down to VSS
    if sizes.cross is None:
        assert chain == []
        return
    assert len(chain) == sizes.cross_tail_stack
    assert chain[0].nodes[0] == "SX" and chain[-1].nodes[2] == "VSS"
    for upper, lower in zip(chain, chain[1:]):
        assert upper.nodes[2] == lower.nodes[0]
    size = sizes.cross_tail
    assert {item.parameters for item in chain} == {
        (("w", f"{size.width:g}u"), ("l", f"{size.length:g}u"), ("ng", str(size.fingers)))
    }


def parts(tile: Tile) -> dict[str, bool]:
    devices = tile.devices
    return {
        "cascode": any(item.model == PMOS and item.nodes[0] in OUTPUTS and item.nodes[1] == "VCP" for item in devices),
        "cascode bias": any(
            item.nodes[0] in ("VCP", "VCS") or (item.model == RPPD and "VCS" in item.nodes) for item in devices
        ),
        "cross pair": any(
            item.model == NMOS and {item.nodes[0], item.nodes[1]} == set(OUTPUTS) for item in devices
        ),
    }


def test_plain_candidate() -> None:
    assert parts(ota(PLAIN)) == {"cascode": False, "cascode bias": False, "cross pair": False}
    assert not {"VCP", "VCS", "XA", "XB", "SX"} & set(ota(PLAIN).extra_nets)


def test_chosen_candidate() -> None:
    assert parts(ota(CHOSEN)) == {"cascode": True, "cascode bias": True, "cross pair": True}


@pytest.mark.parametrize("sizes, refused", [
    (dataclasses.replace(CHOSEN, pair=Mos(24.08, 0.75, 8)), False),
    (dataclasses.replace(CHOSEN, pair=Mos(24.04, 0.75, 8)), True),
    (dataclasses.replace(CHOSEN, cascode=Mos(128.04, 0.5, 32)), True),
    (dataclasses.replace(CHOSEN, sense=Mos(0.6, 1.0, 2)), False),
    (dataclasses.replace(CHOSEN, sense=Mos(0.58, 1.0, 2)), True),
    (dataclasses.replace(CHOSEN, cross_tail=Mos(0.29, 0.75, 1)), True),
], ids=["pair on grid", "pair off grid", "cascode off grid", "sense at 0.3 um", "sense under 0.3 um",
        "cross tail under 0.3 um"])
def test_finger_sizes(sizes: OtaSizes, refused: bool) -> None:
    if not refused:
        ota(sizes)
        return
    with pytest.raises(TileError, match="10 nm grid"):
        ota(sizes)


def test_no_fingers() -> None:
    with pytest.raises(TileError, match="0 fingers"):
        ota(dataclasses.replace(CHOSEN, pair=Mos(24.0, 0.75, 0)))


def test_build_writes_the_netlist_alone(tmp_path: Path) -> None:
    assert build(tmp_path, ["ota"]) == ["ota"]
    assert (tmp_path / "netlist" / "ota.spice").read_text() == spice_deck(ota())
    assert list((tmp_path / "gds").iterdir()) == []
    assert list((tmp_path / "lef").iterdir()) == []


def test_build_command(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["build", "--out", str(tmp_path), "ota"]) == 0
    assert capsys.readouterr().out == "built ota\n"
    assert (tmp_path / "netlist" / "ota.spice").is_file()
    assert not (tmp_path / "gds" / "ota.gds").exists()
    assert not (tmp_path / "lef" / "ota.lef").exists()


# simulations at typical

def write_netlist(sizes: OtaSizes, folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    return ota_study.write_cells(folder, ota(sizes))


@pytest.fixture(scope="module")
def bench(tmp_path_factory: pytest.TempPathFactory) -> dict[str, dict[str, float]]:
    """ota_ac figures of both candidates at typical, as bench_post takes them."""
    run = ngspice_runner(kit_root())
    figures = {}
    for name, sizes in CANDIDATES.items():
        folder = tmp_path_factory.mktemp(name)
        run(study_deck("ota_ac.sp", TYPICAL, write_netlist(sizes, folder)), folder / "ac")
        figures[name] = dict(bench_post.ac_folder(folder / "ac", 0.0).values)
    return figures


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    """The chosen OTA's operating point in the ota_ac circuit at typical."""
    folder = tmp_path_factory.mktemp("operating_point")
    tile = ota(CHOSEN)
    deck = study_deck("ota_ac.sp", TYPICAL, write_netlist(CHOSEN, folder))
    circuit = deck[: deck.lower().index(".control")]
    probed = [named(tile, "MA")] + tails(tile, "SP") + tails(tile, "SN")
    probes = [f"print {REFERENCE_CURRENT}"] + [
        f"print {mos_key(item, quantity)}" for item in probed for quantity in ("gm", "gmb", "gds", "ids")
    ]
    output = run_ngspice(circuit + ".control\nop\n" + "\n".join(probes) + "\n.endc\n.end\n", folder / "op",
                         kit_root()).output
    values = operating_values(output)
    values[REFERENCE_CURRENT] = printed_value(output, REFERENCE_CURRENT)
    return values


@pytest.fixture(scope="module")
def strip_ohm(tmp_path_factory: pytest.TempPathFactory) -> float:
    """The degeneration strip RD0..RD3 alone at typical, SP end driven and SN end grounded."""
    nets = {"SP": "top", "SN": "0", "VSS": "0"}
    lines = [
        Instance(item.name, item.model, tuple(nets.get(node, node) for node in item.nodes), item.parameters).line()
        for item in ota(CHOSEN).devices
        if item.name.startswith("RD")
    ]
    assert len(lines) == CHOSEN.degeneration.segments
    deck = "\n".join(
        ["* degeneration strip at typical"] + corner_lines(TYPICAL) + lines
        + [f"Vtop top 0 dc {STRIP_VOLTS:g}", ".control", "op", f"let strip_ohm = {STRIP_VOLTS:g} / (-i(vtop))",
           "print strip_ohm", ".endc", ".end"]
    ) + "\n"
    output = run_ngspice(deck, tmp_path_factory.mktemp("strip"), kit_root()).output
    return printed_value(output, "strip_ohm")


def test_committed_typical_phase(bench: dict[str, dict[str, float]]) -> None:
    simulated = bench["chosen"]["phase22_deg"]
    committed = bench_post.typical_phase()
    assert simulated == pytest.approx(committed, abs=0.01), \
        f"{bench_post.TYPICAL} holds {committed} deg against {simulated:.4f} deg, so run make ota-study"


def test_transconductance_by_hand(bench: dict[str, dict[str, float]], operating_point: dict[str, float],
                                  strip_ohm: float) -> None:
    tile = ota(CHOSEN)
    pair = named(tile, "MA")
    gm, gmb, gds = (operating_point[mos_key(pair, quantity)] for quantity in ("gm", "gmb", "gds"))
    tail_conductance = sum(operating_point[mos_key(item, "gds")] for item in tails(tile, "SP"))

    # The bench holds the drain at VCM, so gds loads the source exactly as
    # gm + gmb do. The tails' conductance is kept beside R/2 because at
    # about a sixth of 2/R it moves G by some 12 %.
    source = 2 / strip_ohm + tail_conductance
    hand = gm / (1 + (gm + gmb + gds) / source)
    whole_strip = gm / (1 + (gm + gmb + gds) / (1 / strip_ohm + tail_conductance))
    print(f"gm {gm * 1e6:.2f} uS, gmb {gmb * 1e6:.2f} uS, gds {gds * 1e6:.2f} uS, "
          f"tails {tail_conductance * 1e6:.2f} uS, R {strip_ohm:.1f} ohm")
    print(f"G by hand {hand * 1e6:.3f} uS, from the bench {bench['chosen']['g_us']:.3f} uS")

    assert hand * 1e6 == pytest.approx(bench["chosen"]["g_us"], rel=0.03)
    assert whole_strip * 1e6 != pytest.approx(bench["chosen"]["g_us"], rel=0.03)


def injection_deck(netlists: list[Path]) -> str:
    return "\n".join(
        ["* go of the OTA from a current driven into each output"]
        + corner_lines(TYPICAL)
        + [f".include {netlist}" for netlist in netlists]
        + [f".include {ota_study.BENCHES / 'ota_bias.inc'}"]
        + [
            "Vsupply vdd 0 {vdd}",
            "Vcm vcm vcm_cell 0",
            "Ehold hold 0 vcm 0 1",
            "Xdut vcm vcm out_p out_n 0 vdd vbn vcm ota",
            f"Lhold_p out_p hold {HOLD_HENRY:g}",
            f"Lhold_n out_n hold {HOLD_HENRY:g}",
            f"Iout_p 0 out_p dc 0 ac {INJECTED:g}",
            f"Iout_n 0 out_n dc 0 ac {INJECTED:g} 180",
            ".control",
            "op",
            "print v(out_p)",
            f"ac lin 1 {bench_post.GO_FREQUENCY:g} {bench_post.GO_FREQUENCY:g}",
            "wrdata injection.txt v(out_p) v(out_n)",
            ".endc",
            ".end",
        ]
    ) + "\n"


@pytest.mark.parametrize("name, relative, absolute", [("plain", 0.01, None), ("chosen", None, 0.01)],
                         ids=["plain", "chosen"])
def test_output_conductance_by_injection(bench: dict[str, dict[str, float]], tmp_path: Path, name: str,
                                         relative: float | None, absolute: float | None) -> None:
    netlist = write_netlist(CANDIDATES[name], tmp_path)
    output = run_ngspice(injection_deck(netlist), tmp_path / "run", kit_root()).output
    row = bench_post.single_row(tmp_path / "run" / "injection.txt", 6)
    positive, negative = bench_post.phasors(row, bench_post.GO_FREQUENCY, 2, "the injection row")
    assert negative == pytest.approx(-positive, rel=1e-6)

    # an inductor holds each output at VCM for the operating point, as the
    # bench's sources do, and adds only a susceptance at 1 MHz
    injected = (INJECTED / positive).real
    level = printed_value(output, "v(out_p)")
    print(f"{name}: go by injection {injected * 1e6:.4f} uS with the outputs at {level:.4f} V, "
          f"from the bench {bench[name]['go_us']:.4f} uS")
    assert injected * 1e6 == pytest.approx(bench[name]["go_us"], rel=relative, abs=absolute)


def test_tails_copy_the_bias_core(operating_point: dict[str, float]) -> None:
    tile = ota(CHOSEN)
    reference = operating_point[REFERENCE_CURRENT]
    sides = [sum(operating_point[mos_key(item, "ids")] for item in tails(tile, source)) for source in ("SP", "SN")]
    print(f"reference {reference * 1e6:.2f} uA, tails {sides[0] * 1e6:.2f} and {sides[1] * 1e6:.2f} uA")

    # three output units of eight into a diode of four tail units, copied by sixteen
    ratio = BIAS.output_units / BIAS.mirror_units * CHOSEN.tail_units / BIAS.diode_units
    assert ratio == 1.5
    for current in sides:
        assert current == pytest.approx(ratio * reference, rel=0.03)
    assert operating_point[mos_key(named(tile, "MA"), "ids")] == pytest.approx(sides[0], rel=1e-3)
