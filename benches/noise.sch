v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_mmzcc input-referred noise} -320 -180 0 0 0.5 0.5 {}
T {OUT reaches INN through Lfb at DC only, so INN sits at VCM and Cinn holds it at AC ground} -320 -130 0 0 0.3 0.3 {}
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
C {devices/gnd.sym} 420 230 0 0 {name=l20 lab=0}
C {devices/code_shown.sym} 560 -160 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1

* Spectrum from 1 Hz to 100 kHz, referred to Vinp (plot noise1, its integral noise2)
noise v(out) vinp dec 20 1 100k

* Read the density at 1 kHz from a run of that one point, so that no interpolation
* enters. Lfb and Cinn resonate at 5 uHz, and Lfb loads OUT only below about 10 mHz.
* At 1 kHz INN follows OUT by 2.5e-17, so the loop gain there is under 1e-15.
noise v(out) vinp lin 1 1k 1k
let vn_1k_uv = inoise_spectrum * 1e6
print vn_1k_uv
.endc
"}
