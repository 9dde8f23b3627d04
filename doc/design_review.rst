Design review
=============

This table keeps the findings of the design review of the plan, of the second
review of the plan (rows R2), of the review of the landed cells (rows C) and of the
review of the benches and the layout plan (rows 11 to 23), with the fix that the
project took and the test or run that covers each. The figures of a failing case are
the reviewers' own, from their ngspice and KLayout runs on copies of the project.
"Not yet" names the part that will cover a finding once it is built, and "Still
open" a rule that the design does not meet yet. Each of these has its row in
``signoff/pending``, or names the issue that will take it up.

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
       against an ngspice .op at sf_0c and fs_70c (``tests/test_sizer_op.py``). The
       sizing written by ``make size`` holds them with their margins in the model
       (Sizing, "Sizing of ota_mmzcc"). The openloop and loop testbenches run through
       ``signoff run signoff/ota_mmzcc.toml`` on the schematic generated from it, at
       all ten corners and all seven common modes from 0.1 to 0.4 V, and measure
       dc_gain there (Sizing, "Testbenches on the schematic"). Still open: the servo's
       current source MPG leaves saturation because the pair's VSG spans more than G
       can swing (Sizing, "The pair's gate", ``miss:servo_source_saturation``). Not
       yet: the post-layout rows, as no ota_mmzcc layout exists
       (``unbuilt:layout_ota_mmzcc``).
   * - 3
     - An auxiliary nfet driven from the input has no operating point at VCM 0.1 V.
     - high
     - Auxiliary gates sit on first-stage nodes X and Y, never on INP or INN.
     - The schematic ``designs/ota_mmzcc/ota_mmzcc.sch`` is generated from the
       written sizing with MF's gate on Y, and ``tests/test_ota_schematic.py`` checks
       that the generator gives every finger its device's nets. The openloop and
       loop testbenches run on it through ``signoff run signoff/ota_mmzcc.toml`` at
       all ten corners and all seven common modes from 0.1 to 0.4 V, so its
       operating point at VCM 0.1 and 0.4 V exists at every corner (Sizing, "Testbenches on the schematic"). Still open: MF, which
       feeds the pfet diode MZ, is held like a diode and sits under 3 UT at sf_0c
       (Sizing, "Diodes at the skew corners", ``miss:diode_feed_saturation``). Not
       yet: the post-layout rows (``unbuilt:layout_ota_mmzcc``).
   * - 4
     - Diode-fed bias mirrors break the current budget at fs_70c (2.43 uA) or starve
       the tail at sf_0c.
     - high
     - Bias chain sized first at sf_0c and fs_70c, VDS of every mirror output at
       least 4 UT and every diode's gate inside the rails.
     - The bias chain's operating point at sf_0c and fs_70c against ngspice
       (``tests/test_sizer_op.py``). A pfet diode cannot also keep 3 UT at both
       corners, so diodes are held inside the rails only (Sizing, "Diodes at the skew
       corners"). The supply_current and gbw rows are measured on the written sizing
       at every corner and common mode by the loop and openloop testbenches (Sizing,
       "Testbenches on the schematic"). Still open: the diodes' nfet feeds MNB and MF
       sit under 3 UT at sf_0c (``miss:diode_feed_saturation``), and the servo's
       current source MPG leaves saturation (``miss:servo_source_saturation``). Not
       yet: the post-layout rows (``unbuilt:layout_ota_mmzcc``).
   * - 5
     - Tables without a finger-width axis, and lookups at half width, fail for narrow
       devices.
     - high
     - Finger width is a table axis (0.5, 1, 3 and 5 um). Sizes are (finger width,
       count, L), and the layout primitives refuse a finger under 0.42 um.
     - ``tests/test_primitives.py`` refuses a 0.41 um finger. The lookups command
       compares each finger with its table and passes on the test stage at every
       corner (nfet at 5 um, pfet at 3 um fingers; worst gm/gds 1.26 % at fs_0c,
       run: ``make lookups-check``, 2026-12-24). Its 2x and 4x points are copies of
       the 1x finger (row 13). The lookups bench runs on the sized devices of the
       schematic under signoff (Sizing, "Testbenches on the schematic"). Still open:
       at sf_0c, VCM 0.25 and 0.4 V, the servo nfet MG sits under the tables' least
       VDS, and the command stops there (``ota_mmzcc:spec:lookup_gmid/schematic`` and
       the three rows like it). Not yet: the four lookup rows on the layout
       (``unbuilt:layout_ota_mmzcc``).
   * - 6
     - The area budget did not hold the offset stretch row (3.53 mV from the pair
       alone at 250 um2 a device).
     - medium
     - About 1170 um2 of pair gate and 810 um2 of load gate; the sizer holds the
       offset row as a constraint and prints its area.
     - The sizer prints the area of every device of the written sizing (Sizing,
       "Sizing of ota_mmzcc"). It holds the offset row as a constraint only under
       ``--stretch``, and the written sizing's predicted offset is above the stretch
       limit (``stretch:offset_sigma``). Not yet: the offset_sigma row
       (``unbuilt:bench_offset``), and the drawn bounding box against the area report
       (``unbuilt:layout_ota_mmzcc``).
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
   * - 11
     - The loop probe reads phase margin high. A voltage injection alone leaves out
       INN's load on OUT and reads 2.25 to 3.91 deg high over 30 points (sf_0c, VCM
       0.25 V: 50.44 deg against 46.70 deg by double injection).
     - high
     - Double injection (Middlebrook or Tian) in the loop bench, and a tighter
       check against a second simulation.
     - The loop bench (``benches/loop.sch``) uses Middlebrook's double injection, a
       voltage and then a current injection, with T = (Tv Ti - 1)/(Tv + Ti + 2), and
       the phase_margin row is read from it.
       ``test_probe_phase_margin_against_replica`` in ``tests/test_benches.py``
       holds it within 0.1 deg of a second simulation, a broken loop loaded by a
       replica (``tests/cases/loop_replica.spice``). The comparison over 30 points
       is in Sizing, "Phase margin probe" (run:
       ``python3 tests/cases/loop_probe_study.py``).
   * - 12
     - predicted_pm compares unlike figures. The model's true loop gain is set
       against the biased reading, so the row prints 1.28 to 3.46 deg where the true
       error is 4.57 to 6.11 deg (fs_70c, VCM 0.1 V).
     - high
     - Follows from 11. The model's missing load of INN is found and mended, and the
       sizer's phase-margin margin is set from true figures.
     - Follows from row 11. The model (Small-signal model, "Circuit") now holds the
       pair's source S and gate G, the servo and the tail, the pair's gate, junction
       and dummy capacitances and the n-well's load, all of which the earlier model
       left out (figures in Small-signal model, "What was left out"). The
       predicted_pm row is measured at every corner, and the sizer's phase-margin
       margin is set from the model's largest error against the bench (Sizing,
       "Method").
   * - 13
     - The lookups' 2x and 4x points cannot differ from 1x. They are identical
       one-finger copies at the same bias (MT's four errors read 0.015, 0.057, 0.615
       and 0.013 % at 1x, 2x and 4x alike).
     - medium
     - Said plainly. The 2x and 4x points test what 1x does not, or the reason why
       no DC figure differs is given.
     - Said plainly in gm/ID tables, "Lookup check", and in the command's output.
       ``tests/test_lookups.py`` holds the points to be copies of one finger
       (``check_copies``). Other ways of drawing 2 and 4 fingers were measured (run:
       ``python tests/cases/lookups_multifinger_forms.py``, figures in gm/ID tables,
       "Lookup check"), and only the kit's instance with nf fingers differs, which
       the binning rows measure.
   * - 14
     - The open loop may have two DC solutions at sf_0c, VCM 0.4 V. With INN 3 uV
       below the follower's point, OUT is at 12.9 mV and X at 0.247 V against
       0.214 V, and the gain reads 52.8 dB.
     - high (unconfirmed by the review, confirmed since)
     - Up and down DC sweeps of the open loop at the skew corners, and the
       loop-factor constraint mended if they show hysteresis.
     - Confirmed: the sweeps of ``tests/cases/dc_hysteresis.py`` find hysteresis at
       sf_0c at every VCM (up to 205.5 mV of INN at 0.4 V) and at sf_70c from 0.3 V on
       the sizing of 2026-12-24, none at fs (Sizing, "Open-loop latch"). The sizer
       now holds the cross-coupled loop factor along X's way up to S
       (``latch_swing``), checked against ngspice's forced-X solutions in
       ``tests/test_latch.py``, which also holds the case as a sweep. Still open: no
       sizing found so far meets the new constraint with every other margin, so the
       committed sizing still latches (``miss:open_loop_latch``,
       ``miss:sizing_latch_swing``).
   * - 15
     - Single rows are too long for the area row. The pair is 482 um by 9 um and the
       pfet mirror row 462 um, so the stacked box is 13,210 to 24,700 um2 at the
       first sizing's sizes.
     - high
     - Rows folded to one width, bus stacks in each row's box, and the sizer sizing
       on the floorplan's box.
     - Not yet: the layout of ota_mmzcc, not built yet
       (``unbuilt:layout_ota_mmzcc``).
   * - 16
     - The parasitic allowances are several times too small. The extracted pair
       has 127 fF on X and 132 fF on Y, mostly coupling, against 23 fF allowed. With
       Cc at -11.6 % and twice the pair's parasitics, the true PM at sf_0c is about
       43 deg.
     - high
     - Allowances from ``signoff extract`` of the drawn rows, X to Y as a coupling
       capacitor, and the S bus between the drain buses (X to Y from 41.7 to
       1.7 fF).
     - Not yet: the layout of ota_mmzcc, not built yet
       (``unbuilt:layout_ota_mmzcc``).
   * - 17
     - The guard-ring check would fail the block for the wrong reason. Every n-well
       that holds a pfet gate is taken as an input well, so a strip-tapped VDD well
       reports an open ring, and a ring on the wrong net passes.
     - high
     - Input wells found by their tap net reaching INP or INN, and the count checked
       against the input ports.
     - Input wells are found by their tap net reaching an input port (INP and INN,
       or the ports that a cell names). Every input port must reach at least one
       well, rather than the count of wells equalling the count of ports, because
       bd_pair draws three wells on its two ports (Central cells, "Guard-ring
       check"). In ``tests/test_guard_ring.py``, a strip-tapped VDD well passes
       (``test_strip_tapped_vdd_well_passes``), and a ring tied to VDD
       (``test_ring_tied_to_vdd_fails``) and a block with one input well
       (``test_one_input_well_fails``) fail.
   * - 18
     - The bias-mirror fault cannot fail supply_current on this design. MNB, MT and
       MPO widened threefold draw 0.759, 0.766 and 0.642 uA against 1.0 uA.
     - medium
     - The device named, and the fault entered and left pending with its figures.
       The design is not weakened.
     - The fault ``bias_mirror_widened`` (``tests/faults/bias_mirror_widened.patch``)
       triples MNB's fingers in ``sizes.json``. It is entered in the sign-off
       configuration and listed in ``signoff/pending``, with its figures, as a fault
       that the design does not let fail.
   * - 19
     - The sizer's answer is its remembered start. START in ``optimise.py`` is the
       best point of earlier searches, the default specification at 10 generations
       returns exactly the committed sizing, and CL 20 pF fails after 893 s with the
       violation stuck at 3.24.
     - high
     - A start computed from the specification by a gm/ID hand design, and no
       remembered sizing in the code.
     - Not yet: the sizer's repair, not yet taken (issue 18).
   * - 20
     - A candidate's cost depends on its batch. The fixed point stops only when all
       of a batch settle, so 45 of 89 neighbours cost differently in a batch than
       alone, and a final point feasible in its batch was infeasible alone. SETTLED
       is 0.1 mV, above the least slack of 0.07 mV.
     - high
     - Each candidate frozen once settled, and a tolerance under the least slack.
     - Not yet: the sizer's repair, not yet taken (issue 18).
   * - 21
     - A supply above 0.5 V is refused as "not settled". The tables stop at 0.5 V,
       so VDD 0.6 V converges outside them (MPG VSD 0.575 to 0.595 V at sf_0c) and is
       refused after 293 s. VDD 0.52 V also fails.
     - medium
     - Refused at start-up with the tables' range named, "outside the tables" kept
       apart from "not converged", and tables to 0.65 V.
     - Not yet: the sizer's repair, not yet taken (issue 18).
   * - 22
     - An infeasible specification takes ten minutes to refuse. At GBW 1 MHz every
       phase runs, with the violation fixed at 108.8.
     - medium
     - A bound from the tables' largest gm/ID and the current limit (about 340 kHz at
       15 pF), and a stop when the violation stalls.
     - Not yet: the sizer's repair, not yet taken (issue 18).
   * - 23
     - The area objective is a sum of device boxes. The best packing of today's
       sizes, with Cc over the devices and no routing, is 482.38 by 29.68 um
       (14,317 um2), 17,200 to 18,400 um2 with two routing channels, and the capm.2b
       keep-out adds 75 to 150 um2.
     - high
     - The floorplan's box as the objective, with the rows folded.
     - Not yet: the layout of ota_mmzcc, not built yet
       (``unbuilt:layout_ota_mmzcc``).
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
       ``unbuilt:mismatch_binding_rows``, on the openloop and loop benches that now
       run on the schematic.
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
       3.02 /V at L 1 um. The openloop bench takes its DC point in the unity-gain
       follower (a 1 GH inductor from OUT to INN) and opens the loop for AC only
       (1 F from INN to ground), predict runs the same deck, and the sizer solves its
       operating point with OUT held at VCM (Sizing, "Testbenches on the schematic"
       and "Method").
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
