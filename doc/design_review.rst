Design review
=============

This table keeps the findings of the design review of the plan, of the second
review of the plan and of the review of the landed cells (rows C), with the fix that
the project took and the test or run that covers each. "Not yet" names the part that will cover a finding once it is built;
each such part has its ``unbuilt:`` row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Table sweeps that ``alter`` an instance's L keep the old model bin and exit 0
       (pfet_01v8_lvt at ss, 0 C: ID 62 % low).
     - high
     - One instance per (L, finger width), or ``alterparam`` with ``reset``, in one
       model load per corner.
     - ``test_grid_point_against_fresh_deck``: at ss, 0 C, every length of both
       sets, each in another bin than its neighbours, matches a fresh single-device
       deck within 0.05 % on ID, gm, gmb, gds and cgg (run:
       ``python -m pytest -s tests/test_tables.py``, 2026-12-24). The sweep holds
       one instance per (L, finger width) in one model load per corner.
   * - 2
     - A fixed gate bias leaves the bulk-driven pair no headroom (source node spread
       of 0.29 V between sf and fs; DC gain 38.9 dB).
     - high
     - Pair gates driven from a replica at the pair's current density; VSD of tail
       and pair of at least 4 UT are sizing constraints at every corner and VCM end.
     - The sizer's tail and pair headroom constraints at every corner and VCM
       (``tests/test_sizer_constraints.py`` at each edge), and its operating point
       against an ngspice .op at sf_0c and fs_70c (``tests/test_sizer_op.py``). Not
       yet: a sizing that meets them with their margins (``miss:sizing_ota_mmzcc``).
   * - 3
     - An auxiliary nfet driven from the input has no operating point at VCM 0.1 V.
     - high
     - Auxiliary gates sit on first-stage nodes X and Y, never on INP or INN.
     - Not yet: the schematic's operating point at VCM 0.1 and 0.4 V at every corner
       (``unbuilt:schematic_ota_mmzcc``).
   * - 4
     - Diode-fed bias mirrors break the current budget at fs_70c (2.43 uA) or starve
       the tail at sf_0c.
     - high
     - Bias chain sized first at sf_0c and fs_70c, VDS of every mirror output at
       least 4 UT and every diode's gate inside the rails.
     - The bias chain's operating point at sf_0c and fs_70c against ngspice
       (``tests/test_sizer_op.py``). A pfet diode cannot also keep
       3 UT at both corners, so diodes are held inside the rails only (the sizing
       note, "Diodes at the skew corners"). Not yet: supply_current and gbw on a
       written sizing (``miss:sizing_ota_mmzcc``).
   * - 5
     - Tables without a finger-width axis, and lookups at half width, fail for narrow
       devices.
     - high
     - Finger width is a table axis (0.5, 1, 3 and 5 um). Sizes are (finger width,
       count, L), and the layout primitives refuse a finger under 0.42 um.
     - ``tests/test_primitives.py`` refuses a 0.41 um finger. The lookups command
       compares each device at 1x, 2x and 4x its finger count, and passes on the
       test stage at every corner (nfet at 5 um, pfet at 3 um fingers; worst
       gm/gds 1.26 % at fs_0c, run: ``make lookups-check``, 2026-12-24). Not yet:
       the four lookup rows on ota_mmzcc (``unbuilt:bench_lookups``).
   * - 6
     - The area budget did not hold the offset stretch row (3.53 mV from the pair
       alone at 250 um2 a device).
     - medium
     - About 1170 um2 of pair gate and 810 um2 of load gate; the sizer holds the
       offset row as a constraint and prints its area.
     - Not yet: the offset_sigma row and the sizer's area report
       (``unbuilt:bench_offset``, ``miss:sizing_ota_mmzcc``).
   * - 7
     - A met row can be put back on the pending list while CI stays green.
     - medium
     - ``signoff/met`` lists rows met once, and ``make test`` fails when a pending
       row covers one.
     - ``tests/test_pending.py`` re-adds a met row four ways, each of which fails,
       and ``make pending`` runs in ``make test``.
   * - 8
     - The datasheet could read a failed or partial sign-off run.
     - medium
     - The datasheet reads only a report whose verdict is PASS or OPEN, and every
       ``signoff sim`` call has its own ``--out``.
     - Not yet: a datasheet test on a FAIL report and on a missing report
       (``unbuilt:datasheet_ota_mmzcc``).
   * - 9
     - ``lookups`` divides by zero on dummies.
     - medium
     - Only devices that the sizer looked up are checked, and devices whose source
       and drain share a net are dropped.
     - ``test_netlist_with_a_dummy_passes`` and ``test_dummy_is_left_out_of_the_match``
       in ``tests/test_lookups.py``: the test stage holds a dummy on the pair's nets,
       and the check leaves it out.
   * - 10
     - The LEF was built after the sign-off run that checks it.
     - medium
     - LEF and Verilog-A are built before ``make signoff``; the datasheet after it.
     - Not yet: CI on a clean clone once the LEF exists (``unbuilt:lef_ota_mmzcc``).
   * - R2.1
     - No binding row runs under mismatch, though the gain rests on a small
       cross-coupled nfet whose gm falls about 35 % at 3 sigma (gain 39.9 dB in the
       second review's estimate).
     - high
     - openloop and loop run over 30 fixed-seed mismatch samples at tt and at the
       worst gain corners, with the binding limits on every sample.
     - The arithmetic holds: in weak inversion a 16.5 mV shift at 70 C scales the
       device's current and gm by exp(-16.5 mV / (1.3 x 29.6 mV)) = 0.65, so r
       falls from 0.45 to 0.29 and the boost from 5.2 dB to 3.0 dB. Not yet:
       ``unbuilt:mismatch_binding_rows``, after the openloop and loop benches.
   * - R2.2
     - The output level of the dc_gain measurement is not defined, so the bench
       and the sizer can measure at different levels (output pfet VSD 100 mV at
       70 C, VCM 0.4 V in the follower).
     - high
     - openloop, predict and the sizer take the DC point in unity-gain feedback
       with OUT at VCM, and break the loop for AC only.
     - The case holds, and is larger than estimated. A lone pfet_01v8_lvt (W 10 um
       in 2 fingers, L 4 um, tt, 70 C, binned by finger width since fault C.6) set
       to 450 nA at VSD 0.25 V (VSG 0.436 V) has gds/ID of 0.20 /V there and
       3.62 /V at VSD 0.10 V; at L 1 um, 0.61 /V and 3.44 /V (run:
       ``python tests/cases/review_case2_output_pfet.py``, 2026-12-24). Before C.6
       the deck binned at W 10 um and gave 3.54 /V at L 4 um and 0.51 /V and
       3.02 /V at L 1 um. Not yet: the bench, ``unbuilt:bench_openloop`` carries
       the rule.
   * - R2.3
     - The MIM corner study ran only the shortest bench, while high Cc threatens
       GBW (openloop) and low Cc threatens phase margin (loop).
     - high
     - Both openloop and loop run at every crossing, at all their VCM values, on the
       extracted netlist.
     - The premise holds: cap_mim_m3_1 of 30 um by 30 um moves from 1818 fF at tt
       to 1608 fF (ll, -11.6 %) and 2040 fF (hh, +12.2 %) in the kit's model
       (run: ``pytest -s tests/test_mim_model.py``), so high Cc alone takes 11 %
       off GBW. Not yet: ``unbuilt:corner_crossing_study`` carries the rule.
   * - C.1
     - A gate length that is an odd multiple of 5 nm (pfet 0.355 um, nfet 0.155 um)
       draws contacts 2.5 nm off the grid, and DRC fails (ct.1_b, via.1a_b and
       off-grid licon, mcon, via1, npc and met1 in the size sweep at these lengths).
     - high
     - The gate contacts of such a gate are placed 2.5 nm to one side of its middle,
       so every length on the 5 nm grid draws on the grid with exact cut sizes.
     - ``test_lengths_on_grid_draw_on_grid`` draws both devices at every 5 nm length
       for 0.5 um above the least and at long odd lengths, at three finger widths,
       and finds every vertex on the grid and every cut at its size. The size sweep
       rows ``odd_length`` and ``odd_long`` pass DRC, LVS and extraction.
   * - C.2
     - The guard-ring check passed a ring whose left side had its licons on an li1
       strip of its own, and a ring with one licon a side.
     - high
     - Only cuts that lie inside both layers they join are counted, and each side
       needs one licon and one mcon per um of its inner length, two at least.
     - ``test_licons_on_own_li1_fail``, ``test_mcons_off_met1_fail``,
       ``test_one_licon_per_side_fails`` and ``test_too_few_licons_per_um_fail`` in
       ``tests/test_guard_ring.py``.
   * - C.3
     - A tap ring open at one corner, its sides meeting at a point, passed the
       guard-ring check as closed, because the merge joined shapes that touch at a
       corner.
     - high
     - The check merges with minimum coherence, so shapes that meet at a point stay
       apart, on tap, li1 and met1.
     - ``test_ring_closed_at_a_point_fails`` on each of the three layers.
   * - C.4
     - Four rules of the guard-ring check could be deleted without a failing test:
       nsdm on the ring, a side with no mcon, an open li1 ring and licons taken from
       off the ring.
     - medium
     - One case for each rule. Each was deleted from the check in turn, and only its
       own case failed.
     - ``test_psdm_ring_fails``, ``test_missing_mcon_side_fails``,
       ``test_li1_gap_fails`` and ``test_licons_off_tap_ring_fail``.
   * - C.5
     - bd_pair at a finger width of 32 um, 8 fingers and L 4 um is clean in KLayout's
       deck, but Magic's full rules report LU.3 in the middle of an island (LU.2 on
       nfet_unit at the same size).
     - high
     - The finger width is held to 25 um, where the ring's contacts above and below
       the row still reach its middle within 15 um (up to about 26.7 um).
     - ``test_finger_past_latchup_reach_refused`` refuses 32 um, and
       ``test_widest_finger_within_tap_reach`` finds every diffusion of the widest
       size within reach of a tap contact. The size sweep row ``widest`` (25 um,
       8 fingers, L 4 um and 10 um) passes Magic's rules.
   * - C.6
     - Netlists give W as the total width of nf fingers, and ngspice bins the kit's
       models by W as written unless ``wnflag`` is set: pfet_01v8_lvt W 10 um, nf 2,
       L 1 um at tt, VSG 0.3 V, VSD 0.25 V carried 41.24 nA against two fingers of
       W 5 um at 25.69 nA each (-19.7 %), and nfet_01v8_lvt W 4 um, nf 4, L 1 um
       did not simulate (BSIM4 parameter check in the W 4 um bin). The extracted
       netlists hold one device a finger, so schematic and extraction binned apart.
     - high
     - Every deck that the project writes starts with one header that sets
       ``.option wnflag=1``, and signoff's ``[spice] options`` sets it too (signoff's
       own ``ngbehavior=hsa`` already bins by W/nf: at tt_0c the binning rows gave
       the same figures with and without the option there). The kit's corner shift of Vth
       (delvto) still reads the total W, so a kit device with nf fingers is 1.1 % to
       12.6 % off its fingers at ss, ff, sf and fs; the cells' schematics therefore
       draw one kit device a finger, as Magic extracts them, with each finger's
       share of the shared diffusion.
     - ``test_fingers_carry_finger_current`` (nfet W 4 nf 4 and pfet W 10 nf 2,
       L 1 um, tt: -0.01 % and 0.00 %), and the bench ``binning`` under signoff:
       ``binning_unit`` (nfet_unit's 4 fingers against one finger) holds within
       0.007 % at every corner on the extraction (signoff run of ``make test``,
       2026-12-24) and within 0.002 % at ss_0c and sf_0c on the schematic
       (``signoff sim --schematic``). Still failing, listed as ``miss:`` rows: the
       kit devices with nf fingers at ss, ff, sf and fs (``binning_nfet`` up to
       12.6 % at fs_0c, ``binning_pfet`` up to 3.8 % at sf_0c, same run), and the ss
       cases of ``test_fingers_carry_finger_current``.
   * - C.7
     - Found by the extended size sweep: nfet_unit at a finger width of 0.425 um
       fails mcon.2 on its tap ring, because each cut of a row was snapped on its own
       and half-grid positions rounded alternately up and down (spaces of 0.185 um).
     - high
     - A row of cuts is stepped on its pitch from one snapped first cut.
     - ``test_ring_cuts_keep_their_space`` at finger widths 0.425, 1.005 and
       2.995 um, and the size sweep row ``odd_long``.
