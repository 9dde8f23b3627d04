* The follower's loop of ota_mmzcc broken at INN and closed on a replica load: a second
* simulation of the loop bench's phase margin. Parameters vdd, vcm, cl and iref and the
* cell's subcircuit come from the test.
*
* Lfb closes the loop for DC only, so the DC point is the follower's. For AC, INN is driven
* through Cinn from Vdrive, and OUT sees in place of INN a second copy of the amplifier at
* the same point: xrep's INN sits on OUT, so it draws from OUT what the main INN would.
* T = -V(OUT)/V(INN) is then the loop gain with INN's load on OUT in place, which a
* voltage probe alone leaves out. What the replica leaves out is only the current that
* the main INN draws because OUT moves (through the pair's drain and well capacitance);
* the double injection counts it.
xdut VDD VSS INP INN OUT IREF ota_mmzcc
xrep VDD VSS INP OUT OUTR IREFR ota_mmzcc
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF {iref}
Irefr VDD IREFR {iref}
Vinp INP 0 {vcm}
CL OUT 0 {cl}
Lfb OUT B 1G
Vsense B INN 0
Cinn B DRV 1F
Vdrive DRV 0 0 ac 1
* The replica's inputs are the main amplifier's at DC, so its point is the main one with
* OUTR at OUT and no current in Rrep; for AC its output is held by 1 F.
Rrep OUTR OUT 1G
Crep OUTR 0 1F

.control
set num_threads=1
op
print v(out) v(inn) v(outr)
ac dec 20 10m 10meg
let loop_gain = -v(out) / v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac phase_unity find loop_phase when loop_db=0 fall=1
let pm_replica = 180 + phase_unity
print pm_replica
.endc
