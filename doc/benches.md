# Testbenches

The testbenches of ota_mmzcc are xschem schematics under `benches/`. `make benches`
netlists each into `build/benches/`, and `signoff` runs the decks on the cell's netlist
at every corner of the specification, with VDD at {vdd}, CL 15 pF on OUT and IREF 50 nA
from a source on the VDD node. Each prints its figures as `name = number` under the
specification's figure names. Today they run on the schematic, since ota_mmzcc has no
layout yet.

| bench | circuit | prints | common modes | one run at tt_0c (s) | runs in a signoff run |
|---|---|---|---|---|---|
| openloop | follower closed for DC by a 1 GH inductor from OUT to INN, INN held at AC ground by 1 F | `gain_db`, `gbw_khz` | 0.1 to 0.4 V, seven | 2.1 | 70 |
| loop | unity-gain follower with Middlebrook's double injection | `pm_deg`, `idd_ua`, `iin_na` | 0.1, 0.25, 0.4 V | 2.1 | 30 |
| step | unity-gain follower, INP stepped from 0.15 to 0.35 V and back | `sr_rise_v_per_ms`, `sr_fall_v_per_ms`, `settle_1pct_us` | none | 16.3 | 10 |
| noise | openloop's circuit with a .noise analysis referred to INP | `vn_1k_uv` | 0.25 V | 1.9 | 10 |
| rejection | openloop's circuit with AC drives on INN, VDD and VSS | `cmrr_db`, `psrr_db`, `psrr_vss_db` | 0.1, 0.25, 0.4 V | 2.1 | 30, and 60 mismatch samples |
| swing | openloop's circuit with OUT held at a swept level | `vout_low_v`, `vout_high_v` | 0.25 V | 13.1 | 10 |
| offset | unity-gain follower, OUT wired to INN, one .op | `vos_mv` | 0.25 V | 2.6 | 60 mismatch samples |

The run times are single ngspice runs of the decks that signoff wrote, timed one after
the other on this 8-core machine on 2026-12-25. The openloop and loop benches, the
predict and lookups commands, and the checks of the first two are described in the note
"Sizing", section "Testbenches on the schematic".

## Step

The amplifier is a unity-gain follower (INN wired to OUT). INP rises from 0.15 V to
0.35 V at 20 us with 100 ns edges, holds for 1 ms, and falls back. Slew rates are taken
from 10 % to 90 % of the 0.2 V step (0.17 V and 0.33 V) and given in V/ms. The input
edge kicks OUT by about 13 mV through the input wells, so the 10 % point of the rise and
the 90 % point of the fall are the last crossings before the other point. Settling is
the time from the input edge until OUT last leaves a band of 2 mV (1 % of the step)
about its level at the end of the hold, and `settle_1pct_us` is the larger of the two
edges. The transient runs with a 0.2 us maximum step, which moves every figure by less
than 0.01 % against 0.05 us at tt_0c.

## Noise

The circuit is that of openloop. The spectrum is computed from 1 Hz to 100 kHz, and a
second noise analysis at exactly 1 kHz prints `vn_1k_uv` from `inoise_spectrum`,
because ngspice 45 refuses `meas` on a noise analysis. At 1 kHz the inductor's loop
gain is under 1e-15, and a 100 GH inductor leaves the figure unchanged.

## Rejection

The circuit is that of openloop, with the 1 F capacitor on INN returned through a
source, so that INN can be driven at AC while INP is. Four single-point `.ac` runs at
1 Hz switch the AC magnitudes with `alter`: INP alone gives A_dm, INP and INN together
A_cm, VDD alone A_dd and VSS alone A_ss. The bench prints `cmrr_db`, `psrr_db` and
`psrr_vss_db` as A_dm over each in dB. 1 Hz is safe from the inductor, which loads OUT
only below about 10 mHz, and from the dominant pole, at least 20.6 Hz, which takes at
most 0.011 dB off A_dm there.

At tt_0c, VCM 0.25 V, A_cm is -1.49 dB and inverting, so CMRR is little more than the
DC gain. PSRR from VDD falls at VCM 0.4 V at most corners.

## Swing

The circuit is that of openloop, with a DC source of VCM minus a target level in series
with the inductor, so that the DC loop holds OUT at the target while both inputs stay at
VCM. The target steps every 10 mV from 10 mV to VDD - 10 mV, and at each step an `.op`
and a 0.1 Hz `.ac` read OUT and the gain. The bench takes the outermost steps with 40 dB
or more, interpolates in dB towards the step outside each, and prints `vout_low_v` and
`vout_high_v` at the interpolated OUT levels. If the gain is still 40 dB at an end of
the sweep, the bench prints that end, a figure on the safe side of both rows. It stops
with exit status 1 and no figure if the gain never reaches 40 dB, if a gain is not
finite, or if OUT jumps between neighbouring steps, because the stage has then moved to
another DC solution.

At sf_0c it stops: for targets of 10 to 60 mV each `.op` lands on the latched solution
(OUT under 0.7 mV, X at 0.387 V), though a DC sweep that comes down from VCM holds OUT
down to 7.7 mV. This is the open-loop latch of the note "Sizing", section "Open-loop
latch", and it is listed as `miss:swing_sf_0c_latch`.

## Offset

The offset bench is the unity-gain follower with OUT wired to INN and INP at VCM. Its
.op gives `vos_mv`, OUT less INP in mV: the input difference that holds OUT at VCM, so
no gain error enters it. On the nominal devices it is the systematic offset; under
mismatch each sample adds its own random part. Signoff runs it on the specification's
30 fixed-seed samples at tt_0c and tt_70c for the stretch row offset_sigma, whose
statistic is the sigma over the samples (with the n - 1 denominator). The 30 samples
give 4.181 mV at tt_0c (mean -2.77 mV) and 3.972 mV at tt_70c (`signoff run
signoff/ota_mmzcc.toml --only spec -j 4`, 2026-12-25), over the row's 3 mV; the sizer
does not hold that row without `--stretch`.

The check against the Pelgrom estimate is in `tests/test_mismatch.py`. The kit's
combined library, which the tables and signoff read, shifts each device's Vth by
sw_mm_vth0 / sqrt(W L): 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for
pfet_01v8_lvt, one constant a model. Referred to the bulk-driven input by the pair's
gmb, the estimate is

    sigma(Vos)^2 = [2 (s_p gm1)^2 / (W L)_M1 + 2 (s_n gm3)^2 / (W L)_M3 + (s_n gmc)^2 / (W L)_MC] / gmb1^2

with gm1 / gmb1 = 3.15, gm3 / gmb1 = 3.69 and gmc / gmb1 = 0.075 at tt_0c and VCM
0.25 V from the tables, and gate areas of 1,040 um2 (M1A, M1B), 51 um2 (M3, M4) and
6 um2 (MC). The mirror's nfets carry 87 % of the variance, the pair 12 %. The sizer
gives 4.263 mV at tt_0c; the bench's 30 samples give 4.181 mV, 1.9 % under it, against
a bound of 30 % (a factor of 2 is 100 % up or 50 % down; 30 samples leave the sigma
uncertain by about 13 %). Until this check the sizer read the constants of the kit's
other library (libs.tech/ngspice), the largest of each model's bins, and predicted
5.78 mV, 38 % high.

## Binding rows under mismatch

The second review's case 1 asks that the binding rows hold under mismatch, not only at
the corners. signoff/ota_mmzcc.toml adds four rows of the project's own, with the
specification's limits on every one of 30 fixed-seed samples, at tt_0c and tt_70c and
at the sizing's two worst gain corners, ff_70c and sf_70c (Sizing, "Testbenches on the
schematic"), at VCM 0.1, 0.25 and 0.4 V. The locked table is not edited. From `signoff
run signoff/ota_mmzcc.toml --only spec -j 4` (2026-12-25), worst sample of 90 at each
corner:

| corner | DC gain (dB) | GBW (kHz) | PM (deg) | supply (uA) |
|---|---|---|---|---|
| tt_0c | 43.95 (0.4 V, sample 25) | **6.99 (0.4 V, sample 8), 18 under 10** | 51.43 (0.1 V, sample 1) | 0.374 (0.1 V, sample 7) |
| tt_70c | 41.25 (0.4 V, sample 25) | 7.85 (0.4 V, sample 14), 12 under | 53.38 (0.1 V, sample 1) | 0.416 (0.1 V, sample 7) |
| ff_70c | 40.06 (0.4 V, sample 25) | 9.58 (0.4 V, sample 14), 2 under | 55.27 (0.25 V, sample 1) | **0.468 (0.1 V, sample 7)** |
| sf_70c | **39.77 (0.4 V, sample 14), 1 under 40** | 7.24 (0.4 V, sample 14), 18 under | 52.84 (0.1 V, sample 1) | 0.386 (0.1 V, sample 7) |

Phase margin and supply current hold on every sample. GBW misses on 50 of the 360
points and the gain on one. Over the 30 samples at sf_70c and VCM 0.4 V the GBW
follows the supply current with a correlation of 0.999: the spread is the bias chain's.
MNB, which copies IREF into the pfet diode MPB at 1/32 of it, is one finger of W 0.5 um
and L 0.5 um, whose Vth has a sigma of 10.9 mV, and MPB is one finger; every mirror
off PB (the tail MT, MPG, MPO) carries the error, 23 % of the current at one sigma
(sf_70c, simulated). On a copy of the design with MNR and MNB at L 4 um and with MNB
and MPB at four fingers each (the mirror ratios, and so the currents, unchanged), the
four rows hold on every sample at tt_0c, sf_70c and sf_0c: least GBW 12.05, 10.99 and
11.04 kHz, least gain 43.89, 41.01 and 49.62 dB, least phase margin 51.27, 52.73 and
48.62 deg (`signoff sim` of openloop and loop, 30 samples, 2026-12-25).

The sizer now holds GBW and supply current with the bias current 2 sigma off, from
the same Pelgrom sum over MNR, MNB, MPB and MT (Sizing, "Method"). Its estimate of the
spread is checked against the spread of the loop bench's supply current over 30
samples at tt_0c (`tests/test_mismatch.py`): 34.5 % predicted, 29.0 % simulated, and
1.21 to 1.26 times the simulated spread on two sizings at two corners, inside a bound
of a factor 1.6 either way. The committed sizing predates the constraint and misses
it; `signoff/pending` lists the rows and the sizing.

## Mismatch samples (make mc)

`make mc` runs the offset and rejection benches on 200 fixed-seed mismatch samples
(seeds 1 to 200) at tt_0c and tt_70c, VCM 0.25 V, through `signoff sim`, outside CI,
and `aitsizer/views/mc.py` reads every sample's figure, fails on a missing or garbled
one, and gives mean, sigma (n - 1) and the worst sample: the largest offset in
magnitude, the least CMRR. From the run of 2026-12-25 (172 s on this 8-core machine,
shared with a sizing run; 251 and 260 s in two earlier runs):

| corner | figure | samples | mean | sigma | worst sample | the sizer's sigma | under 60 dB |
|---|---|---|---|---|---|---|---|
| tt_0c | offset (mV) | 200 | -3.495 | 3.958 | -14.759 (sample 194) | 4.263 | |
| tt_70c | offset (mV) | 200 | -2.461 | 3.781 | -13.114 (sample 194) | 4.080 | |
| tt_0c | CMRR (dB) | 200 | 53.74 | 8.81 | 39.71 (sample 194) | | 167 |
| tt_70c | CMRR (dB) | 200 | 56.66 | 8.61 | 42.47 (sample 194) | | 146 |

The offset sigma over 200 samples is 7 % under the sizer's Pelgrom estimate at both
corners; 200 samples leave it uncertain by about 5 %. The 30 samples of the signoff
row give 4.181 and 3.972 mV. The sigma misses the stretch row's 3 mV either way, and
the mean is not zero: with mismatch off the offset is -2.79 mV at tt_0c and -1.79 mV at
tt_70c (the offset deck with MC_MM_SWITCH set to 0), the follower's systematic offset
from the unequal loads of X and Y. The CMRR has a long upper tail (to 96 dB, where a
sample's mismatch cancels the systematic imbalance); without mismatch it is 54.7 dB,
so the stretch row cmrr_mismatch misses on the design's own imbalance before any
mismatch. The same sample, 194, is the worst of all four runs, and over the samples the
offset's magnitude and the CMRR are correlated (r = -0.83).

![Offset histograms](mc/offset.png)
![CMRR histograms](mc/cmrr.png)

## Checks

Each bench was checked once against a hand calculation or a second simulation, at tt_0c
and VCM 0.25 V, by the tests named below (pytest on 2026-12-25, 118 passed).

| bench | check | bench figure | second figure | bound |
|---|---|---|---|---|
| step, rising | (MPO + MO) / (CL + Cc) from the .op, 123.6 nA over 16.75 pF | 6.598 V/ms | 7.379 V/ms (ratio 0.894) | ratio 0.7 to 1.1 |
| step, falling | MT / Cc from the .op, an upper bound only | 2.290 V/ms | 31.05 V/ms (ratio 0.074) | at most 1 |
| noise | the sizer's prediction from the tables' drain noise | 0.9171 uV/rtHz | 0.9059 uV/rtHz (+1.2 %) | 10 % |
| noise, split | ngspice's per-device contributions against the prediction's shares | pair 0.218, loads 0.771 | pair 0.217, loads 0.775 | 0.05 |
| rejection, CMRR | two separate open-loop decks, differential and common mode | 54.715 dB | 54.715 dB | 0.05 dB |
| rejection, PSRR from VDD | unity-gain follower with AC on VDD, 1 / abs(vout / vdd) | 74.374 dB | 74.413 dB | 0.2 dB |
| rejection, PSRR from VSS | the same follower with AC on VSS | 47.517 dB | 47.546 dB | 0.2 dB |
| swing, low end | openloop with OUT held at the printed level | 0.05818 V | 40.006 dB | 40 +- 0.5 dB |
| swing, high end | the same | 0.42861 V | 40.042 dB | 40 +- 0.5 dB |

The tests are `tests/test_bench_step.py`, `test_bench_noise.py`, `test_bench_rejection.py`
and `test_bench_swing.py`. Each bound is broken by a factor of 2 (6 dB) or by a swapped
edge or sense. On the rising edge X falls and turns the output nfet M2 off, so MPO and
the feed-forward mirror's MO charge OUT. The ratio is below 1 because MO rises to 1.45
times its .op current during the edge, while the load is 20.5 pF rather than 16.75 pF,
with INN's well and Cc's share as X falls. The internal slew, MT / Cc, is 4.7 times
higher and does not limit this edge.

No current over a capacitor sets the falling edge, which is the slower edge at 9 of the
10 corners. The input edge kicks the pair's source S from 0.370 V to 0.264 V through the
input wells, M1A then has about 10 mV across it and leaves saturation, and the servo
restores S over about 400 us. The test therefore holds only the upper bound, and the
falling figure is checked by remeasuring the bench's waveform in Python (within 0.1 %).
A factor of 2 on this edge is not caught, which is listed as `miss:step_fall_hand_check`.

The noise prediction is 98.6 % thermal and 1.4 % flicker at tt_0c. The nfet loads M3
and M4 carry 77.5 % of it, because the kit's channel noise is 1.75 times 2qI for these
nfets against 0.49 times for the pfet pair.

## Figures at every corner

From the run `signoff run signoff/ota_mmzcc.toml --only spec -j 7` of 2026-12-25 on
the committed sizing, printed by `tests/cases/bench_table.py` from the run's logs. Each
figure is the worst over the row's common modes, with the common mode where it falls.
The worst corner of each figure is in bold.

| corner | slew rise (V/ms) | slew fall (V/ms) | settling 1 % (us) | noise at 1 kHz (uV/rtHz) | CMRR (dB) | PSRR VDD (dB) | PSRR VSS (dB) | swing low (V) | swing high (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 6.60 | 2.29 | 114.7 | 0.917 at 0.25 V | 54.3 at 0.4 V | 51.5 at 0.4 V | 45.8 at 0.1 V | 0.058 at 0.25 V | 0.429 at 0.25 V |
| tt_70c | 7.93 | 2.24 | 158.5 | 1.023 at 0.25 V | 58.6 at 0.4 V | 45.5 at 0.4 V | 46.9 at 0.1 V | 0.067 at 0.25 V | 0.416 at 0.25 V |
| ss_0c | 5.46 | 3.19 | 183.6 | 0.938 at 0.25 V | 53.7 at 0.1 V | 56.7 at 0.4 V | 44.7 at 0.1 V | 0.056 at 0.25 V | 0.431 at 0.25 V |
| ss_70c | 7.10 | 2.87 | 131.7 | 1.043 at 0.25 V | 56.8 at 0.4 V | 46.9 at 0.4 V | 46.5 at 0.1 V | 0.065 at 0.25 V | 0.420 at 0.25 V |
| ff_0c | 7.59 | **1.70** | 176.4 | 0.903 at 0.25 V | 55.5 at 0.4 V | 49.1 at 0.4 V | 46.8 at 0.1 V | 0.060 at 0.25 V | 0.426 at 0.25 V |
| ff_70c | 9.35 | 2.08 | 157.7 | 0.975 at 0.25 V | 61.5 at 0.4 V | **44.3 at 0.4 V** | 46.9 at 0.1 V | 0.070 at 0.25 V | 0.411 at 0.25 V |
| sf_0c | **5.37** | 8.97 | 115.8 | 0.954 at 0.25 V | 56.5 at 0.1 V | 54.3 at 0.1 V | 53.6 at 0.1 V | none | none |
| sf_70c | 7.22 | 4.43 | 90.2 | **1.048 at 0.25 V** | 60.8 at 0.4 V | 44.5 at 0.4 V | 46.9 at 0.1 V | **0.070 at 0.25 V** | **0.410 at 0.25 V** |
| fs_0c | 6.59 | 3.13 | **202.8** | 0.891 at 0.25 V | **51.7 at 0.4 V** | 54.2 at 0.25 V | 42.4 at 0.4 V | 0.060 at 0.25 V | 0.427 at 0.25 V |
| fs_70c | 12.56 | 3.65 | 101.2 | 0.831 at 0.25 V | 53.4 at 0.1 V | 48.3 at 0.4 V | **41.5 at 0.1 V** | 0.065 at 0.25 V | 0.419 at 0.25 V |

All these rows are stretch rows of the specification. Noise meets its limit of
2 uV/rtHz at every corner. CMRR (51.7 dB), PSRR from VDD (44.3 dB) and from VSS
(41.5 dB) miss their 60 dB, and the swing misses both ends (0.070 V against at most
0.05 V, 0.410 V against at least 0.45 V). Slew and settling have no limit. Over 60
fixed-seed mismatch samples at tt_0c and tt_70c, CMRR falls to 42.2 dB (sample 13 at
tt_0c). Each miss stays on the pending list with its figure.

The step figures of this run differ from direct runs of the same deck with the
project's own model header by up to 1.1 % (ff_0c falling slew 1.70 against
1.68 V/ms), because signoff's simulator settings differ. No row has a limit there.

## Plots

`make plots` draws the Bode plots of the note "Sizing" and, from the step and noise
benches, `doc/step/step_tt_0c.png` and `doc/step/step_fs_0c.png` (fs_0c settles last)
and `doc/noise/noise_tt_0c.png` and `doc/noise/noise_sf_70c.png` (sf_70c is the
noisiest). Each plot script runs the netlisted bench with a `wrdata` line added to its
own copy of the deck, and fails if the plotted figures differ from the bench's by more
than 0.1 %. The PNG files name their generator. From the run of 2026-12-25, the rising
step overshoots by 61 mV at tt_0c and 52 mV at fs_0c, and the falling step at fs_0c
undershoots by 23 mV. The noise spectrum at tt_0c falls from about 6.4 uV/rtHz at 1 Hz
to a floor near 0.9 uV/rtHz, with the flicker corner near 30 Hz.

## Corner crossing

The transistors and the MIM were also set together at the ends of the specification's
ranges (slow and cold with the high MIM, fast and hot with the low MIM), at opposite
ends (slow transistors with the low MIM, fast with the high), and at sf_0c with either
MIM. `tests/cases/corner_crossing.toml` names these corners with every bench and the
specification's rows, so signoff builds each crossed corner's models. It runs outside
CI. From `signoff run tests/cases/corner_crossing.toml --only spec -j 5` of 2026-12-25
(79 s), printed by `tests/cases/bench_table.py`:

| corner | slew rise (V/ms) | slew fall (V/ms) | settling 1 % (us) | noise at 1 kHz (uV/rtHz) | CMRR (dB) | PSRR VDD (dB) | PSRR VSS (dB) | swing low (V) | swing high (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 6.60 | 2.29 | 114.7 | 0.917 at 0.25 V | 54.3 at 0.4 V | 51.5 at 0.4 V | 45.8 at 0.1 V | 0.058 at 0.25 V | 0.429 at 0.25 V |
| ss_0c_caphigh | 5.37 | 3.08 | **186.6** | 0.939 at 0.25 V | 53.7 at 0.1 V | 56.7 at 0.4 V | **44.7 at 0.1 V** | 0.056 at 0.25 V | 0.431 at 0.25 V |
| ss_0c_caplow | 5.54 | 3.30 | 180.7 | 0.938 at 0.25 V | **53.7 at 0.1 V** | 56.7 at 0.4 V | 44.7 at 0.1 V | 0.056 at 0.25 V | 0.431 at 0.25 V |
| ff_70c_caphigh | 9.00 | **2.06** | 158.8 | **0.975 at 0.25 V** | 61.5 at 0.4 V | **44.3 at 0.4 V** | 46.9 at 0.1 V | 0.070 at 0.25 V | 0.411 at 0.25 V |
| ff_70c_caplow | 9.67 | 2.10 | 156.8 | 0.974 at 0.25 V | 61.5 at 0.4 V | 44.3 at 0.4 V | 46.9 at 0.1 V | **0.070 at 0.25 V** | **0.411 at 0.25 V** |
| sf_0c_caphigh | **5.29** | 8.18 | 117.7 | 0.954 at 0.25 V | 56.5 at 0.1 V | 54.3 at 0.1 V | 53.6 at 0.1 V | none | none |
| sf_0c_caplow | 5.44 | 9.82 | 135.5 | 0.954 at 0.25 V | 56.5 at 0.1 V | 54.3 at 0.1 V | 53.6 at 0.1 V | none | none |

The four binding rows (DC gain, GBW, phase margin and supply current) hold at every
crossed corner of this run, as they do over the wider MIM crossing of the note "Sizing",
section "MIM crossing". The amplifier works at every crossing. The MIM moves only the
step figures (the falling slew at sf_0c is 8.18 V/ms with the high MIM and 9.82 V/ms
with the low), and the stretch rows miss where they miss at the specification's
corners. The swing gives no figure at sf_0c with
either MIM, for the latch described above. No crossing adds a row to the project's
configuration.

## Run time

The whole `signoff run signoff/ota_mmzcc.toml --only spec` took 183 s with `-j 7` on
this 8-core machine (2026-12-25). With `-j 2`, standing in for a 2-core machine, it took
481 s, within the budget of 30 minutes.

The offset bench and the binding rows under mismatch came later. `signoff run
signoff/ota_mmzcc.toml --only spec -j 4` with them took 816 s (2026-12-25), on a machine
shared with a sizing run and `make mc`. Their own cost, from the CPU time of `signoff
sim` at tt_70c with 30 samples: 94 s for openloop's 90 runs and 100 s for loop's 90, so
about 780 s of CPU for the four corners, about 390 s on two cores, within the 15 minutes
that the mismatch rows may add; the offset row's 60 runs take about 2.6 s each.
