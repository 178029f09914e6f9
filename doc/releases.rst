Releases
========

A release is complete when ``signoff run --release`` passes on its
configuration. It is cut, with a tag and notes, only while signoff/pending
holds no row other than rows that analysis and three recorded attempts show
out of reach, so the milestones below are recorded here and are not tagged.

Release 1, the primitive tiles
------------------------------

``signoff run --release signoff/tiles.toml`` ended with SIGNOFF PASS on
2026-12-23, run on the tree of the commit that adds this page after
``make characterise``. All 26 listed cells passed signoff's DRC, LVS,
extraction and LEF checks, the unit-capacitance bench passed, and the planted fault
guard_ring_removed was caught by the guard-ring check. signoff/pending then
held no ``tiles:`` row and no ``eritile:characterisation:wiring`` row.

.. list-table:: Release 1 cells
   :header-rows: 1

   * - Family
     - Signed-off cells
   * - capacitor
     - cap_unit_p, cap_unit_n, cap_array_n4_w4, n7_w4, n8_w4, n8_w8,
       n9_w4, n16_w4, n24_w6, n40_w8, n60_w12 and n126_w12 (cap_null inside
       the arrays)
   * - input pair
     - diffpair_w16_l0p5_joined, diffpair_w15_l0p5_split,
       diffpair_w40_l1_split, diffpair_w8_l2_split
   * - mirror
     - mirror_n_1to2_w8_l2, mirror_p_1to1_w16_l1
   * - resistor
     - rppd_strip, rppd_strip_w1_l10_s1
   * - guard ring
     - guard_ring_wrapper
   * - wiring
     - dc_route_wrapper, dc_route_load_wrapper, comb_in_wrapper,
       comb_out_wrapper, twist_wrapper

The release was run again after every tile moved to rc extraction.
``signoff run --release signoff/tiles.toml`` again ended with SIGNOFF PASS
on 2026-12-23, on the tree of the commit that records it here, with 28
listed cells: the 26 above, each now extracted with ``parasitics = "rc"``,
plus dc_route_line_wrapper (rc), which measures the channel's line
resistance, and cap_array_n126_w12_c, node 1's array under another name
extracted with "c" alone for the comparison with its rc extraction.

Both runs judged DRC with the kit's KLayout deck, which misses rule M5.e
between two wide lines (Known issues page). In those trees the capacitor
unit's Metal5 landing stood 0.21 µm from its bottom plate, where M5.e asks
for 0.24 µm, in the 19 listed cells that hold a unit. With the unit redrawn,
``signoff run --release signoff/tiles.toml`` ended with SIGNOFF PASS on
2026-12-25 on the tree of the commit before the one that records it here,
whose tables ``make characterise`` wrote, and ``make check-wide-spacing`` reported no
violation in any of the 40 tiles that the build makes. Release 1 stands on
this run.

The characterisation tables of every release-1 tile are in
characterisation/. What is still open for the product (the OTA, the bias,
the filter, its views and the cross-checks) stands in signoff/pending.
