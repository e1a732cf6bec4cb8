.subckt quantizer sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd avss d0 d1 d2 d3 d4 d5 d6
xladder inp inn vcmo vbp vbpc vbn vbnc tap0 tap1 tap2 tap3 tap4 tap5 tap6 avdd avss ladder

* COMPARATORS
* Comparator k takes tap k as refp and tap 6-k as refn, so d0 has the lowest threshold.
xcomp0 sump sumn tap0 tap6 ckb d0 d0b vbn vbnc avdd avss comparator
xcomp1 sump sumn tap1 tap5 ckb d1 d1b vbn vbnc avdd avss comparator
xcomp2 sump sumn tap2 tap4 ckb d2 d2b vbn vbnc avdd avss comparator
xcomp3 sump sumn tap3 tap3 ckb d3 d3b vbn vbnc avdd avss comparator
xcomp4 sump sumn tap4 tap2 ckb d4 d4b vbn vbnc avdd avss comparator
xcomp5 sump sumn tap5 tap1 ckb d5 d5b vbn vbnc avdd avss comparator
xcomp6 sump sumn tap6 tap0 ckb d6 d6b vbn vbnc avdd avss comparator
.ends quantizer
