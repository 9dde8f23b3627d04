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
give is kept once. The input devices are bulk-driven, so their gates are at AC
ground and the input reaches them through gmb. The tail is taken as an ideal AC
ground.

| element | from | to | value |
|---|---|---|---|
| pair, INP side | X | ground | gmb1 v(INP), with gds1 and cdb1 at X |
| pair, INN side | Y | ground | gmb1 v(INN), with gds1 and cdb1 at Y |
| drain to its own well | INP, INN | X, Y | cbd1 |
| n-well to the substrate | INP, INN | ground | cwell |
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
| wiring | X, Y, OUT | ground | cwx, cwy, cwo |

The auxiliary branch takes its signal from the diode side Y, which is never slowed
by Cc, and its pfet mirror returns it to OUT in phase with the main path. That
transconductance, gmo/gmz x gmf x gmb1/(2 gmm) from the differential input, places
the compensation zero in the left half-plane once it exceeds gmb1. Because Y sees
INN alone, the follower, which feeds OUT back to INN, carries the whole auxiliary
signal, while the differential gain carries half of it.

The equations at each node, printed by sympy (`mmzcc.build().equations()`), with
the currents that leave the node summed:

```
X   : v_INP*(-cbd1*s + gmb1) + v_OUT*(-cc*s - cgd2*s) + v_X*(cbd1*s + cbot*s + cc*s + cdb1*s + cddm*s + cgg2*s + cggc*s + cwx*s + gds1 + gdsm) + v_Y*(-cgdc*s - cgdm*s + gmm) = 0
Y   : -cgdf*s*v_Z + v_INN*(-cbd1*s + gmb1) + v_X*(-cgdc*s - cgdm*s + gmc) + v_Y*(cbd1*s + cdb1*s + cddc*s + cddm*s - 2*cgdm*s + cggf*s + 2*cggm*s + cwy*s + gds1 + gdsc + gdsm + gmm) = 0
OUT : v_OUT*(cc*s + cdd2*s + cddl*s + cddo*s + cl*s + cwo*s + gds2 + gdsl + gdso) + v_X*(-cc*s - cgd2*s + gm2) + v_Z*(-cgdo*s + gmo) = 0
Z   : -cgdo*s*v_OUT + v_Y*(-cgdf*s + gmf) + v_Z*(cddf*s + cddz*s - 2*cgdz*s + cggo*s + cggz*s + gdsf + gdsz + gmz) = 0
```

## What the model gives

The open-loop gain A(s) is v(OUT) over v(INP) - v(INN), with INP and INN driven
in opposite senses. From its exact roots the model gives the DC gain, every pole,
every zero, GBW (the unity-gain frequency of |A|) and the phase margin of A. The
follower's loop gain L(s) is the same circuit with OUT tied to INN, cut at the
transconductance that INN controls. INN only controls that transconductance and
loads OUT through cwell and cbd1, so the cut leaves every load in place and L(s)
is the loop that the follower sees. The phase margin that the sizer predicts is
the one of L(s), because the loop bench measures it there. The two differ by a few
degrees, since the follower drives only the INN side, through the mirror.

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
conductances at X and OUT, Cc includes cgd2, and CX, CY, CZ and COUT are the
node capacitances with each coupling counted whole. Without the auxiliary branch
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
| mmzcc nominal | 77.9 dB | 13.79 kHz | 82.8 deg | 84.7 deg | -144.8 kHz | -96.7 kHz |
| mmzcc zero on the second pole | 77.0 dB | 13.84 kHz | 84.0 deg | 87.2 deg | -95.6 kHz | -95.6 kHz |
| mmzcc without the auxiliary branch | 79.7 dB | 13.76 kHz | 80.7 deg | 80.5 deg | +1932 kHz | -97.1 kHz |
| mmzcc crowded (Cc 0.15 pF, slow mirror) | 77.7 dB | 49.44 kHz | 35.5 deg | 23.2 deg | -50.2 kHz | -37.4 kHz |
| miller nominal | 79.7 dB | 13.76 kHz | 80.7 deg | 80.5 deg | +1932 kHz | -97.1 kHz |
| miller with Cc of 3.6 pF | 79.7 dB | 3.50 kHz | 87.5 deg | 87.5 deg | +485.5 kHz | -106.3 kHz |

These figures come from the model's exact roots (`make model-check`, 2026-12-24, after
the cross-coupled nfet was added with a loop factor of 0.40 at the nominal values, which
raised the DC gain by 4.4 dB).
In the same run the largest errors against ngspice were 0.0001 % on the DC gain,
0.0001 % on GBW, 0.0002 % on a pole, 0.0000 % on the zero, 0.0000 deg on the open
loop's phase margin, 0.0000 deg on the loop's phase margin and 0.0001 % on the
loop's GBW. Removing the auxiliary branch moves the zero from -145 kHz to
+1.93 MHz, which checks its sign. The planted fault `model_zero_sign_flipped`
turns every zero of the model round, and the check fails on every case.

## Where the closed forms stop holding

At the nominal values the closed forms give the DC gain within 0.3 %, every pole
within 2.7 %, GBW within 1.3 % and the phase margin within 0.2 deg, but the
compensation zero 19 % high, because the mirror pole at 261 kHz sits near it. In
the crowded case (Cc 0.15 pF, mirror transconductance 0.08 uS) the mirror pole
falls to 57 kHz, close to GBW, and the closed-form zero is 213 % off and GBW 5.1 %
off, although the exact roots still match ngspice. The sizer therefore works from
the exact roots and keeps the closed forms for reading.

As a hand calculation at the Miller OTA's nominal values, GBW is 13.7 kHz against
gm1 / (2 pi Cc) = 14.1 kHz, the second pole 97.4 kHz against gm2 / (2 pi CL) =
116.7 kHz (the node capacitance at X lowers it), and the Miller zero 1.932 MHz
against gm2 / (2 pi Cc) = 1.945 MHz (`python -m pytest -s tests/test_model.py`).

The nominal values are near the operating points of the schematic trial (20 nA in
each pair device, 450 nA in the output stage, Cc 0.9 pF, CL 15 pF). The sizer will
fill them from the gm/ID tables.
