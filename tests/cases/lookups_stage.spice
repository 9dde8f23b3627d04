* bulk-driven input stage of the lookups check

* nfet_01v8_lvt mirror, four fingers a side; xb4 is written source first
.subckt nmirror IN OUT VSS
xa1 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
xa2 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
xa3 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
xa4 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
xb1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
xb2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
xb3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
xb4 VSS IN OUT VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.75 as=0.75 pd=5.3 ps=5.3
.ends

.subckt bd_stage INP INN OUT VG VBP TAIL VDD VSS

* tail
xt1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3
xt2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3
xt3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3
xt4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3

* pair, driven at the bulks; xq2 is written source first, as extraction may give it
xp1 X VG TAIL INN sky130_fd_pr__pfet_01v8_lvt W=3 L=2 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3
xp2 X VG TAIL INN sky130_fd_pr__pfet_01v8_lvt W=3 L=2 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3
xq1 OUT VG TAIL INP sky130_fd_pr__pfet_01v8_lvt W=3 L=2 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3
xq2 TAIL VG OUT INP sky130_fd_pr__pfet_01v8_lvt W=3 L=2 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3

* dummy finger beside the pair
xpd TAIL VG TAIL INN sky130_fd_pr__pfet_01v8_lvt W=3 L=2 nf=1 ad=0.45 as=0.45 pd=3.3 ps=3.3

* load
xload X OUT VSS nmirror
.ends
