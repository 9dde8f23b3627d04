* Open loop of ota_mmzcc driven at INP and INN together: the common-mode gain at 1 Hz
* for the rejection bench's second simulation. Parameters vdd, vcm, cl and iref and the
* cell's subcircuit come from the test.
*
* Lfb closes the follower for DC only. Cinn ties INN to INP at AC, in place of the
* bench's source in series with Cinn, so the two inputs move together.
xdut VDD VSS INP INN OUT IREF ota_mmzcc
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF {iref}
Vinp INP 0 {vcm} ac 1
CL OUT 0 {cl}
Lfb OUT INN 1G
Cinn INN INP 1

.control
set num_threads=1
ac lin 1 1 1
let gain_cm_db = db(v(out))
let drive_error = mag(v(inn) - v(inp))
print gain_cm_db
print drive_error
.endc
