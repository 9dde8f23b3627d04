* bulk-driven stage at its operating point
* VDD 0.5 V, 40 nA in the tail, the inputs 0.15 V below the tail node, so the
* pair's bulk-source junctions are forward biased by 0.15 V.

vdd VDD 0 0.5
vss VSS 0 0
vinp INP 0 0.27
vinn INN 0 0.27

* At a fixed current the VSG of pfet_01v8_lvt spreads by about 0.45 V over the
* ten corners, so fixed gate voltages would leave the pair or the tail in triode
* at some of them. Two ideal loops set the gates instead: the pair's gates hold
* the tail node at 0.42 V, and the tail's gate holds the supply current at 40 nA.
vtail TSET 0 0.42
eg VG 0 TSET TAIL 1000
hsense SENSE 0 vss 1e7
vcurrent CSET 0 0.4
ebp VBP VDD SENSE CSET 1000

xdut INP INN OUT VG VBP TAIL VDD VSS bd_stage
