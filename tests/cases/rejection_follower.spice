* Two unity-gain followers of ota_mmzcc, one with AC on VDD alone and one with AC on
* VSS alone: the closed-loop supply gains at 1 Hz for the rejection bench's second
* simulation. Parameters vdd, vcm, cl and iref and the cell's subcircuit come from the test.
*
* The copies share no node, so one .ac reads both.
xup VDD_UP VSS_UP INP_UP OUT_UP OUT_UP IREF_UP ota_mmzcc
Vdd_up VDD_UP 0 {vdd} ac 1
Vss_up VSS_UP 0 0
Iref_up VDD_UP IREF_UP {iref}
Vinp_up INP_UP 0 {vcm}
CL_up OUT_UP 0 {cl}

xdown VDD_DOWN VSS_DOWN INP_DOWN OUT_DOWN OUT_DOWN IREF_DOWN ota_mmzcc
Vdd_down VDD_DOWN 0 {vdd}
Vss_down VSS_DOWN 0 0 ac 1
Iref_down VDD_DOWN IREF_DOWN {iref}
Vinp_down INP_DOWN 0 {vcm}
CL_down OUT_DOWN 0 {cl}

.control
set num_threads=1
ac lin 1 1 1
let follower_vdd_db = db(v(out_up))
let follower_vss_db = db(v(out_down))
print follower_vdd_db
print follower_vss_db
.endc
