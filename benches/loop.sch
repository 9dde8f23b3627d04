v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_mmzcc loop gain, supply and input currents} -320 -180 0 0 0.5 0.5 {}
T {Vprobe injects a voltage in series between OUT and INN of the unity-gain follower, Iprobe a current into INN} -320 -130 0 0 0.3 0.3 {}
N -60 -20 -120 -20 {lab=INP}
N -60 0 -120 0 {lab=INN}
N -60 20 -120 20 {lab=IREF}
N 60 -20 120 -20 {lab=VDD}
N 60 0 120 0 {lab=VSS}
N 60 20 120 20 {lab=OUT}
C {designs/ota_mmzcc/ota_mmzcc.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=INN}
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
C {devices/vsource.sym} 60 200 0 0 {name=Vinp value=\{vcm\} savecurrent=false}
C {devices/lab_pin.sym} 60 170 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 60 230 0 0 {name=l14 lab=0}
C {devices/capa.sym} 180 200 0 0 {name=CL
m=1
value=\{cl\}
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 170 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 180 230 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 300 200 0 0 {name=Vprobe value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 300 170 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 300 230 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/isource.sym} 420 200 0 0 {name=Iprobe value="0 ac 0"}
C {devices/gnd.sym} 420 170 2 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 420 230 0 0 {name=l20 sig_type=std_logic lab=INN}
C {devices/code_shown.sym} 560 -160 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1
op

* Read the supply current, IREF's source included
let idd_ua = -i(vdd) * 1e6
print idd_ua

* Take the larger of the two input currents
let inp_na = abs(i(vinp)) * 1e9
let inn_na = abs(i(vprobe)) * 1e9
let iin_na = inp_na
if inn_na > inp_na
  let iin_na = inn_na
end
print iin_na

* Voltage injection: the ratio of the voltages on either side of Vprobe
ac dec 20 10m 10meg
let tv = -v(out) / v(inn)

* Current injection: the ratio of the currents into OUT (through Vprobe) and into INN
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10m 10meg
let ti = i(vprobe) / (1 - i(vprobe))

* Middlebrook's double injection. A voltage alone reads high, because INN loads OUT
* with about 2 pF at crossover.
let loop_gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac phase_unity find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase_unity
print pm_deg
.endc
"}
