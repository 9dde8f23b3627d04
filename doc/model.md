# Small-signal model

The sizer predicts DC gain, GBW and phase margin from a linear model of the
amplifier rather than from a simulation in its loop. `aitsizer/model/mmzcc.py`
writes the small-signal circuit of ota_mmzcc as elements on named nodes, and
`aitsizer/model/circuit.py` turns any such circuit into its nodal equations in
sympy, solves them for v(OUT) by Cramer's rule, and finds the exact roots of the
numerator and denominator. `aitsizer/model/miller.py` is the plain two-stage Miller
OTA on the same machinery: the same pair, mirror, output stage and Cc, without the
auxiliary branch. You check both against ngspice with:

```
make model-check
```

which runs `python -m aitsizer model-check` and fails when any figure misses.

## Circuit

Every device is its transconductance, its output conductance and its
capacitances. A gate-to-drain capacitance is an element of its own, and
cgg - cgd and cdd - cgd go to ground, so each capacitance that the gm/ID tables
give is kept once; each drain's junction to its bulk (capbd) joins its drain
capacitance. The input devices are bulk-driven: the input reaches them through gmb
from their own n-wells, while their common gate G and common source S move with
the servo that holds them.

| element | from | to | value |
|---|---|---|---|
| pair, INP side | S | X | gm1 v(S, G) + gmb1 v(S, INP) + gds1 v(S, X) |
| pair, INN side | S | Y | gm1 v(S, G) + gmb1 v(S, INN) + gds1 v(S, Y) |
| pair's gate | G | S, X or Y, its well | cgs1, cgd1, cgb1, on each side |
| pair's well (INP or INN) | INP, INN | S, X or Y, ground | cbs1, cbd1, cwell, on each side |
| dummies of the pair | INP, INN | S | cduma (four fingers in INP's well), cdumb (two in INN's) |
| tail | S | ground | gdst, cddt |
| servo nfet MG, gate on S | G | ground | gmg v(S), gdsg, cddg - cgdg; cggg - cgdg from S to ground, cgdg from S to G |
| servo source MPG | G | ground | gdspg, cddpg |
| mirror diode | Y | ground | gmm v(Y), gdsm, cggm - 2 cgdm + cddm |
| mirror output | X | ground | gmm v(Y), gdsm; cgdm from Y to X |
| cross-coupled nfet, gate on X | Y | ground | gmc v(X), gdsc, cddc - cgdc; cgdc from X to Y |
| output nfet | OUT | ground | gm2 v(X), gds2; cgd2 from X to OUT |
| output load pfet | OUT | ground | gdsl, cddl |
| auxiliary nfet, gate on Y | Z | ground | gmf v(Y), gdsf; cgdf from Y to Z |
| pfet diode | Z | ground | gmz v(Z), gdsz, cggz - 2 cgdz + cddz |
| pfet mirror output | OUT | ground | gmo v(Z), gdso; cgdo from Z to OUT |
| Miller capacitor | OUT | X | cc, with cbot from X to ground |
| load | OUT | ground | cl |
| wiring | X, Y, S, G, OUT, Z | ground | cwx, cwy, cws, cwg, cwo, cwz (cwz with the feed-forward path) |
| wiring couplings | X, Y | Y, OUT, S | cwxy from X to Y, cwxo from X to OUT, cwxs from X to S, cwys from Y to S |

The pair's well capacitances come from the tables of the sized device at its bias:
cgb1 = cgg - cgs - cgd, cbs1 = cbs + capbs and cbd1 = cdd - cgd + capbd; a dummy, whose
gate, source and drain all sit on S, takes the same per finger from its well to S.

The auxiliary branch takes its signal from the diode side Y, which is never slowed
by Cc, and its pfet mirror returns it to OUT in phase with the main path. That
transconductance, gmo/gmz x gmf x gmb1/(2 gmm) from the differential input, places
the compensation zero in the left half-plane once it exceeds gmb1. Because Y sees
INN alone, the follower, which feeds OUT back to INN, carries the whole auxiliary
signal, while the differential gain carries half of it.

The equations at each node, printed by sympy (`mmzcc.build().equations()`), with
the currents that leave the node summed:

```
S   : -gds1*v_X - gds1*v_Y + v_G*(-cgdg*s - 2*cgs1*s - 2*gm1) + v_INN*(-cbs1*s - cdumb*s - gmb1) + v_INP*(-cbs1*s - cduma*s - gmb1) + v_S*(2*cbs1*s + cddt*s + cduma*s + cdumb*s + cggg*s + 2*cgs1*s + 2*gds1 + gdst + 2*gm1 + 2*gmb1) = 0
X   : v_G*(-cgd1*s + gm1) + v_INP*(-cbd1*s + gmb1) + v_OUT*(-cc*s - cgd2*s) + v_S*(-gds1 - gm1 - gmb1) + v_X*(cbd1*s + cbot*s + cc*s + cddm*s + cgd1*s + cgg2*s + cggc*s + cwx*s + gds1 + gdsm) + v_Y*(-cgdc*s - cgdm*s + gmm) = 0
G   : -cgb1*s*v_INN - cgb1*s*v_INP - cgd1*s*v_X - cgd1*s*v_Y + v_G*(cddg*s + cddpg*s + 2*cgb1*s + 2*cgd1*s + 2*cgs1*s + gdsg + gdspg) + v_S*(-cgdg*s - 2*cgs1*s + gmg) = 0
Y   : -cgdf*s*v_Z + v_G*(-cgd1*s + gm1) + v_INN*(-cbd1*s + gmb1) + v_S*(-gds1 - gm1 - gmb1) + v_X*(-cgdc*s - cgdm*s + gmc) + v_Y*(cbd1*s + cddc*s + cddm*s + cgd1*s - 2*cgdm*s + cggf*s + 2*cggm*s + cwy*s + gds1 + gdsc + gdsm + gmm) = 0
OUT : v_OUT*(cc*s + cdd2*s + cddl*s + cddo*s + cl*s + cwo*s + gds2 + gdsl + gdso) + v_X*(-cc*s - cgd2*s + gm2) + v_Z*(-cgdo*s + gmo) = 0
Z   : -cgdo*s*v_OUT + v_Y*(-cgdf*s + gmf) + v_Z*(cddf*s + cddz*s - 2*cgdz*s + cggo*s + cggz*s + gdsf + gdsz + gmz) = 0
```

## What the model gives

The open-loop gain A(s) is v(OUT) over v(INP) - v(INN), with INP and INN driven
in opposite senses. From its exact roots the model gives the DC gain, every pole,
every zero, GBW (the unity-gain frequency of |A|) and the phase margin of A. The
follower's loop gain L(s) is the same circuit with OUT tied to INN, cut at the
transconductance that INN controls. INN only controls that transconductance, and
its well loads OUT through cwell, cbd1, cbs1, cgb1 and the dummies' cdumb, which the
cut leaves in place, so L(s) is the loop that the follower sees. The phase margin
that the sizer predicts is the one of L(s), because the loop bench measures it
there with a double injection that keeps the same loads (Sizing, "Phase margin
probe"). The two differ by a few degrees, since the follower drives only the INN
side, through the mirror.

The closed forms assume widely spaced roots and an ideal mirror:

| figure | closed form |
|---|---|
| DC gain | (gm1 gm2 + gff gX) / (gX gout) |
| dominant pole | gX gout / (gm2 Cc) |
| output pole | gm2 Cc / (Cc (CX + COUT) + CX COUT) |
| mirror pole, and its zero at twice it | (gmm + gds1 + gdsm) / CY |
| auxiliary pole | (gmz + gdsz + gdsf) / CZ |
| compensation zero | -(gm1 gm2 + gff gX) / (Cc (gff - gm1) + gm1 gm2 / pZ) |

Here gm1 is gmb1, gff the auxiliary transconductance above, gX (the conductance at X
less gmc, which the cross-coupled nfet returns through the mirror) and gout the
conductances at X and OUT, Cc includes cgd2 and the X to OUT wiring cwxo, and CX,
CY, CZ and COUT are the node capacitances with every other coupling counted whole. Without the auxiliary branch
the zero is the Miller zero gm2/Cc in the right half-plane. GBW and phase margin
of the closed form come from the same response built on these roots.

## Check against ngspice

For each case, `python -m aitsizer model-check --write` writes the circuit as R,
C and G elements at the case's values into `tests/cases/model/`, and each run
compares the committed netlist with the one the model writes now. ngspice runs
.ac from 1 mHz to 10 GHz at 400 points a decade, and .pz as a second simulation.
DC gain, every pole, the compensation zero and GBW must agree within 2 %, and
phase margin within 1 degree, for the open loop and for the follower's loop.

| case | DC gain | GBW | PM of A | PM of the loop | zero | second pole |
|---|---|---|---|---|---|---|
| mmzcc nominal | 77.9 dB | 13.78 kHz | 82.8 deg | 83.1 deg | -148.8 kHz | -96.8 kHz |
| mmzcc zero on the second pole | 76.9 dB | 13.83 kHz | 84.2 deg | 84.6 deg | -95.4 kHz | -95.4 kHz |
| mmzcc without the auxiliary branch | 79.8 dB | 13.76 kHz | 80.7 deg | 80.8 deg | +1932 kHz | -97.1 kHz |
| mmzcc crowded (Cc 0.15 pF, slow mirror) | 77.8 dB | 49.97 kHz | 34.5 deg | 37.1 deg | -227.0 kHz | -37.2 kHz |
| miller nominal | 79.8 dB | 13.76 kHz | 80.7 deg | 80.8 deg | +1932 kHz | -97.1 kHz |
| miller with Cc of 3.6 pF | 79.8 dB | 3.50 kHz | 87.5 deg | 87.6 deg | +485.5 kHz | -106.3 kHz |

These figures come from the model's exact roots (`python -m aitsizer model-check`,
2026-12-25, after the pair's source and gate, the tail and the servo were added to
the model; the gate's capacitance to its well, cgb1, is 70 fF in the nominal values,
because at 60 fF ngspice's .pz finds no zero for the case without the auxiliary
branch). In the same run the largest errors against ngspice were 0.0004 % on the DC
gain, 0.0001 % on GBW, 0.0003 % on a pole, 0.0001 % on the zero, 0.0000 deg on the
open loop's phase margin, 0.0000 deg on the loop's phase margin and 0.0000 % on the
loop's GBW. Removing the auxiliary branch moves the zero from -149 kHz to
+1.93 MHz, which checks its sign. The planted fault `model_zero_sign_flipped`
turns every zero of the model round, and the check fails on every case.

## What was left out

Until 2026-12-25 the model took the tail as an ideal AC ground and the pair as a
transconductance from its well alone, with its drain capacitance to ground. The pair's
common source S and gate G were left out, with them the tail's and the servo's
conductances and capacitances, the pair's gate-to-well, source-to-well and
drain-junction capacitances and its dummies in the input wells. At crossover S moves
through gds1 from X, and INN's well, which OUT drives in the follower, carries cgb1,
cbs1, cbd1, the dummies and cwell: about 2.1 pF in all at sf_0c, VCM 0.25 V. The model
read the follower's loop without that load, and its phase margin was 4.6 to 6.1 deg
high.

The model's phase margin of the follower's loop against the loop bench's double
injection (Sizing, "Phase margin probe"), on the sizing of 2026-12-24, from the predict
bench of `signoff run signoff/ota_mmzcc.toml --only spec` (2026-12-25), once with the
predictions that the old model had written and once with those of the mended model:

| corner | old model (deg) | mended model (deg) |
|---|---|---|
| tt_0c | +5.52 | +0.48 |
| tt_70c | +5.89 | +0.68 |
| ss_0c | +5.61 | +0.47 |
| ss_70c | +6.06 | +0.67 |
| ff_0c | +5.32 | +0.46 |
| ff_70c | +5.71 | +0.70 |
| sf_0c | +5.44 | +0.41 |
| sf_70c | +5.73 | +0.78 |
| fs_0c | +5.62 | +0.65 |
| fs_70c | +6.11 | +0.93 |

Each figure is the largest error of the corner over VCM 0.1, 0.25 and 0.4 V; the model
reads high at every point. The mended model's GBW is 2.9 to 3.8 % high, against 4.5 to
5.3 % before. On the sizing written since, the errors are in Sizing, "Testbenches on the
schematic", and the sizer's phase-margin margin is set from them (Sizing, "Method").

## Where the closed forms stop holding

In the same run, at the nominal values the closed forms give the DC gain within 0.05 %, the first two
poles within 1.4 %, GBW within 1.2 % and the phase margin within 0.15 deg, but the
auxiliary and mirror poles 6 % and 9 % low and the compensation zero 16 % high,
because the auxiliary pole at 279 kHz sits near it. In the crowded case (Cc
0.15 pF, mirror transconductance 0.08 uS) the mirror pole falls to 37 kHz, under
GBW, and the closed-form zero is 35 % off and GBW 6.3 % off, although the exact
roots still match ngspice. The sizer therefore works from the exact roots and keeps
the closed forms for reading. The closed forms take S and G as AC grounds, which
the exact roots do not.

As a hand calculation at the Miller OTA's nominal values, GBW is 13.7 kHz against
gm1 / (2 pi Cc) = 14.1 kHz, the second pole 97.4 kHz against gm2 / (2 pi CL) =
116.7 kHz (the node capacitance at X lowers it), and the Miller zero 1.932 MHz
against gm2 / (2 pi Cc) = 1.945 MHz (`python -m pytest -s tests/test_model.py`).

The nominal values are near the operating points of the schematic trial (20 nA in
each pair device, 450 nA in the output stage, Cc 0.9 pF, CL 15 pF). The sizer will
fill them from the gm/ID tables.
