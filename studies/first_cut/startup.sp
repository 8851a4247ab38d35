* startup: the TIA (ideal Rf, Cf, Cs, CL of a study) from six starts: 0 an EN edge with the outputs
* parked, 1 a VDD ramp of 1 us with EN tied high, 2..5 the outputs released at 1 us from
* 0, 0.5, 1.3 and 1.8 V with EN high. Prints the output common mode at the end and its peak-to-peak
* over the last 3 us (an oscillation shows there), for each start.
.param vdd=1.8 case=0 vrel=0
vdd vdd 0 pwl(0 {case==1 ? 0 : vdd} 1u {vdd})
ven en 0 pwl(0 {case>=2 ? vdd : 0} 1u {case>=1 ? vdd : 0} 1.001u {vdd})
xdut vdd 0 en inp inn outp outn outp outn lstia_ota
rfp outp inn 4k
rfn outn inp 4k
cfp outp inn 2.2p
cfn outn inp 2.2p
csp inp 0 5p
csn inn 0 5p
clp outp 0 1p
cln outn 0 1p
vfrc frc 0 pwl(0 1 1u 1 1.001u 0)
sfp outp rl frc 0 swm
sfn outn rl frc 0 swm
vrl rl 0 {vrel}
.model swm sw vt=0.5 vh=0.01 ron=10 roff=1e12
.control
let k = 0
foreach c 0 1 2 2 2 2
 if $&k = 2
  alterparam vrel=0
 end
 if $&k = 3
  alterparam vrel=0.5
 end
 if $&k = 4
  alterparam vrel=1.3
 end
 if $&k = 5
  alterparam vrel=1.8
 end
 alterparam case=$c
 reset
 if $c = 0
  tran 2n 12u
 else
  tran 2n 12u uic
 end
 let vcm = (v(outp)+v(outn))/2
 meas tran vcm_end avg vcm from=11u to=12u
 meas tran vcm_pp pp vcm from=9u to=12u
 print k vcm_end vcm_pp
 let k = k + 1
end
.endc
.end
