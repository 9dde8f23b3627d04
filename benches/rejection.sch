v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_mmzcc common-mode and supply rejection at 1 Hz} -320 -180 0 0 0.5 0.5 {}
T {OUT reaches INN through Lfb at DC only, so INN sits at VCM and follows Vinn through Cinn at AC} -320 -130 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -300 200 0 0 {name=Vdd value="\{vdd\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} -300 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -300 230 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -180 200 0 0 {name=Vss value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -180 170 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} -180 230 0 0 {name=l10 lab=0}
C {devices/isource.sym} -60 200 0 0 {name=Iref value=\{iref\}}
C {devices/lab_pin.sym} -60 170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 230 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {devices/vsource.sym} 60 200 0 0 {name=Vinp value="\{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 60 170 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 60 230 0 0 {name=l14 lab=0}
C {devices/capa.sym} 180 200 0 0 {name=CL
m=1
value=\{cl\}
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 170 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 180 230 0 0 {name=l16 lab=0}
C {devices/ind.sym} 300 200 0 0 {name=Lfb
m=1
value=1G
footprint=1206
device=inductor}
C {devices/lab_pin.sym} 300 170 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 230 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/capa.sym} 420 200 0 0 {name=Cinn
m=1
value=1
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 170 0 0 {name=l19 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l20 sig_type=std_logic lab=DRV}
C {devices/vsource.sym} 540 200 0 0 {name=Vinn value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 540 170 0 0 {name=l21 sig_type=std_logic lab=DRV}
C {devices/gnd.sym} 540 230 0 0 {name=l22 lab=0}
C {devices/code_shown.sym} 680 -160 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1

* Read every gain at 1 Hz, ten times the frequency at which openloop reads its gain.
* The choke loads OUT only below about 10 mHz, and the dominant pole, near 20 to 60 Hz,
* takes at most 0.011 dB off A_dm at 1 Hz. Over the ten corners and three common modes
* A_dm read at most 0.010 dB under its 0.1 Hz value, and at tt_0c, VCM 0.25 V, a 1 TH
* choke moved none of the four gains by 0.001 dB. Every source drives 1 V, so each
* gain is v(out).

* Differential gain: INP alone
ac lin 1 1 1

* Common-mode gain: INP and INN together
alter @vinn[acmag]=1
ac lin 1 1 1

* Gain from VDD alone
alter @vinp[acmag]=0
alter @vinn[acmag]=0
alter @vdd[acmag]=1
ac lin 1 1 1

* Gain from VSS alone
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 1 1

* Rejection ratios against the differential gain
let cmrr_db = db(ac1.v(out)) - db(ac2.v(out))
let psrr_db = db(ac1.v(out)) - db(ac3.v(out))
let psrr_vss_db = db(ac1.v(out)) - db(ac4.v(out))
print cmrr_db
print psrr_db
print psrr_vss_db
.endc
"}
