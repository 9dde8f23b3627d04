v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_mmzcc output swing at 40 dB of open-loop gain} -320 -180 0 0 0.5 0.5 {}
T {The follower's DC loop through Vlevel and Lfb holds OUT at VCM less Vlevel, and Cinn holds INN at AC ground} -320 -130 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 300 200 0 0 {name=Vlevel value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 170 0 0 {name=l17 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 300 230 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/ind.sym} 420 200 0 0 {name=Lfb
m=1
value=1G
footprint=1206
device=inductor}
C {devices/lab_pin.sym} 420 170 0 0 {name=l19 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l20 sig_type=std_logic lab=INN}
C {devices/capa.sym} 540 200 0 0 {name=Cinn
m=1
value=1
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 540 170 0 0 {name=l21 sig_type=std_logic lab=INN}
C {devices/gnd.sym} 540 230 0 0 {name=l22 lab=0}
C {devices/code_shown.sym} 680 -160 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1

* Read the common mode and supply from their sources
let vcm = @vinp[dc]
let supply = @vdd[dc]

* Step OUT from 10 mV over VSS to 10 mV under VDD, and read the gain at 0.1 Hz as
* openloop does. OUT is read at each step, since the follower's offset leaves it a
* few mV off its target.
let step = 10m
let count = floor((supply - 2 * step) / step + 0.5) + 1
let target = step + step * vector(count)
let level = vector(count)
let gain = vector(count)
let index = 0
while index lt count
  alter vlevel dc = vcm - target[index]
  op
  let level[index] = v(out)
  ac lin 1 100m 100m
  let gain[index] = vdb(out)
  destroy all
  let index = index + 1
end
print target level gain

* Stop on a gain that is not a number. quit 1 ends ngspice with a non-zero status
* before any figure is printed, so the run fails.
let valid = (gain gt -300) * (gain lt 300)
if mean(valid) lt 1
  echo swing: no level is printed because a gain is not a number
  quit 1
end

* Find the outermost steps with 40 dB or more. The gain peaks near VCM, so these
* bound the range, and a dip under 40 dB between them is not looked for.
let first = -1
let last = -1
let index = 0
while index lt count
  if gain[index] ge 40
    if first lt 0
      let first = index
    end
    let last = index
  end
  let index = index + 1
end
if first lt 0
  echo swing: no level is printed because the gain stays under 40 dB at every step
  quit 1
end

* Check that OUT follows its target from the step under the range to the step over
* it. A held follower moves OUT by close to a step, so a jump or a stall means that
* the stage took another DC solution (at sf_0c, MC latches with OUT at VSS for low
* targets), and no edge can be read across it.
let lowest = first
if first gt 0
  let lowest = first - 1
end
let highest = last
if last lt count - 1
  let highest = last + 1
end
let index = lowest
while index lt highest
  let rise = level[index + 1] - level[index]
  if rise lt 0.5 * step or rise gt 1.5 * step
    let from = target[index]
    echo swing: no level is printed because OUT moves $&rise V from the step at $&from V and is not held there
    quit 1
  end
  let index = index + 1
end

* Interpolate each edge in dB towards the step outside it. Where the gain holds
* 40 dB at an end of the sweep, that step's level is printed: the true edge lies
* beyond it, so the figure errs on the safe side of its row.
if first eq 0
  echo swing: vout_low_v is the lowest step because its gain is 40 dB or more
  let vout_low_v = level[0]
else
  let outside = first - 1
  let fraction = (40 - gain[outside]) / (gain[first] - gain[outside])
  let vout_low_v = level[outside] + fraction * (level[first] - level[outside])
end
if last eq count - 1
  echo swing: vout_high_v is the highest step because its gain is 40 dB or more
  let vout_high_v = level[last]
else
  let outside = last + 1
  let fraction = (40 - gain[outside]) / (gain[last] - gain[outside])
  let vout_high_v = level[outside] + fraction * (level[last] - level[outside])
end
print vout_low_v
print vout_high_v
.endc
"}
