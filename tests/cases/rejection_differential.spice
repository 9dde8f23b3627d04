* Open loop of ota_mmzcc driven at INP alone: the differential gain at 1 Hz for the
* rejection bench's second simulation. Parameters vdd, vcm, cl and iref and the cell's
* subcircuit come from the test.
*
* Lfb closes the follower for DC only, and Cinn holds INN at AC ground.
xdut VDD VSS INP INN OUT IREF ota_mmzcc
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF {iref}
Vinp INP 0 {vcm} ac 1
CL OUT 0 {cl}
Lfb OUT INN 1G
Cinn INN 0 1

.control
set num_threads=1
ac lin 1 1 1
let gain_dm_db = db(v(out))
print gain_dm_db
.endc
