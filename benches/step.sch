v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_mmzcc step response, slew rate and settling} -320 -180 0 0 0.5 0.5 {}
T {Unity-gain follower: OUT drives INN, INP steps from 0.15 V to 0.35 V and back} -320 -130 0 0 0.3 0.3 {}
N -60 -20 -120 -20 {lab=INP}
N -60 0 -120 0 {lab=OUT}
N -60 20 -120 20 {lab=IREF}
N 60 -20 120 -20 {lab=VDD}
N 60 0 120 0 {lab=VSS}
N 60 20 120 20 {lab=OUT}
C {designs/ota_mmzcc/ota_mmzcc.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 20 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/vsource.sym} -300 200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -300 230 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -180 200 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -180 170 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} -180 230 0 0 {name=l10 lab=0}
C {devices/isource.sym} -60 200 0 0 {name=Iref value=\{iref\}}
C {devices/lab_pin.sym} -60 170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 230 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {devices/vsource.sym} 60 200 0 0 {name=Vinp value="pulse(0.15 0.35 20u 100n 100n 999.9u 4m)" savecurrent=false}
C {devices/lab_pin.sym} 60 170 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 60 230 0 0 {name=l14 lab=0}
C {devices/capa.sym} 180 200 0 0 {name=CL
m=1
value=\{cl\}
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 170 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 180 230 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} 560 -160 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1

* INP rises at 20 us and falls at 1.02 ms, so each level holds 1 ms, five times the
* longest settling of the ten corners. A step of 0.2 us reads every figure within
* 0.01 % of a run at 0.05 us.
tran 1u 2.02m 0 0.2u
let t_up = 20u
let t_down = 1020u
let t_end = 2020u

* Time the step from 10 % to 90 % (0.17 V to 0.33 V). The input edge kicks OUT by
* about 13 mV through the input wells, so the crossing nearer the start of each edge
* is taken as the last one before the other, to step over such a kick.
meas tran up_90 when v(out)=0.33 rise=1 from=$&t_up to=$&t_down
meas tran up_10 when v(out)=0.17 rise=last from=$&t_up to=$&up_90
meas tran down_10 when v(out)=0.17 fall=1 from=$&t_down to=$&t_end
meas tran down_90 when v(out)=0.33 fall=last from=$&t_down to=$&down_10
let sr_rise_v_per_ms = 0.16 / (up_90 - up_10) / 1k
let sr_fall_v_per_ms = 0.16 / (down_10 - down_90) / 1k
print sr_rise_v_per_ms
print sr_fall_v_per_ms

* Settle into 2 mV (1 % of the step) of the final level, which is the output at
* the end of the hold, timed from the start of the input edge
meas tran final_up find v(out) at=$&t_down
meas tran final_down find v(out) at=$&t_end
let error_up = abs(v(out) - final_up)
let error_down = abs(v(out) - final_down)
meas tran settled_up when error_up=2m cross=last from=$&t_up to=$&t_down
meas tran settled_down when error_down=2m cross=last from=$&t_down to=$&t_end
let settle_rise_us = (settled_up - t_up) * 1e6
let settle_fall_us = (settled_down - t_down) * 1e6
print settle_rise_us
print settle_fall_us

* Take the slower of the two
let settle_1pct_us = settle_rise_us
if settle_fall_us > settle_rise_us
  let settle_1pct_us = settle_fall_us
end
print settle_1pct_us
.endc
"}
