* multi-finger devices against one finger
* Each multi-finger device carries nf times the current of one finger at the finger width,
* at VGS/VSG 0.3 V and VDS/VSD 0.25 V, sources and bulks at 0 V.

* kit nfet, W 4 nf 4 L 1
vgn gn 0 0.3
vnmulti dnm 0 0.25
vnsingle dns 0 0.25
xnmulti dnm gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=4
xnsingle dns gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1

* kit pfet, W 10 nf 2 L 1
vgp gp 0 -0.3
vpmulti dpm 0 -0.25
vpsingle dps 0 -0.25
xpmulti dpm gp 0 0 sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2
xpsingle dps gp 0 0 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1

* nfet_unit, 4 fingers of W 2 L 1 as in designs/nfet_unit/sizes.json
vuunit dum 0 0.25
vusingle dus 0 0.25
xunit dum gn 0 0 nfet_unit
xusingle dus gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1

.control
set num_threads=1
op
let nfet_nf_err_pct = 100 * abs(i(vnmulti) / (4 * i(vnsingle)) - 1)
let pfet_nf_err_pct = 100 * abs(i(vpmulti) / (2 * i(vpsingle)) - 1)
let unit_nf_err_pct = 100 * abs(i(vuunit) / (4 * i(vusingle)) - 1)
print nfet_nf_err_pct
print pfet_nf_err_pct
print unit_nf_err_pct
.endc
.end
