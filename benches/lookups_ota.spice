* ota_mmzcc in the unity-gain follower, for the lookups bench
* The body sets no parameter values. A .param here would come after signoff's
* header and override the common mode of every run, so vdd, vcm, cl and iref come
* from that header, or from --param outside signoff.

vdd VDD 0 {vdd}
vss VSS 0 0
vinp INP 0 {vcm}

* reference current fed from the VDD node
iref VDD IREF {iref}

cl OUT 0 {cl}

xdut VDD VSS INP OUT OUT IREF ota_mmzcc
