* loop: loop gain of the TIA (Rf 4 kOhm, Cf 2.2 pF, Cs 5 pF, CL 1 pF, ideal elements of a study),
* Middlebrook's double injection at both OTA outputs, in phase (common mode) and in anti-phase
* (differential): T = (Tv Ti - 1) / (Tv + Ti + 2). Prints fu and phase margin of the differential
* loop, and the largest common-mode loop gain (through Rf, the CMFB acting inside the OTA), which
* stays under 0 dB in the first cut, so that loop has no crossover.
.param vdd=1.8 ksg=1 kvv=1 kii=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en inp inn xop xon outp outn lstia_ota
vpp xop outp dc 0 ac {kvv}
vpn xon outn dc 0 ac {kvv*ksg}
ipp 0 outp dc 0 ac {kii}
ipn 0 outn dc 0 ac {kii*ksg}
rfp outp inn 4k
rfn outn inp 4k
cfp outp inn 2.2p
cfn outn inp 2.2p
csp inp 0 5p
csn inn 0 5p
clp outp 0 1p
cln outn 0 1p
.nodeset v(outp)=0.8 v(outn)=0.8 v(inp)=0.8 v(inn)=0.8 v(xdut.o1p)=0.7 v(xdut.o1n)=0.7 v(xdut.xcm.vcms)=0.8 v(xdut.xcm.vcmref)=0.8
.nodeset v(xdut.pref)=0.65 v(xdut.nref)=0.72 v(xdut.xbias.nrs)=0.1
.control
op
foreach node outp outn inp inn xdut.o1p xdut.o1n xdut.pref xdut.nref xdut.pb2 xdut.ncm xdut.pcm xdut.enb xdut.xcm.vcms xdut.xcm.vcmref xdut.xbias.nrs xdut.xs1.tp xdut.xs1.tn
if v($node) > 1.9
echo "Error: operating point: node $node lies above 1.9 V"
end
if v($node) < -0.1
echo "Error: operating point: node $node lies below -0.1 V"
end
end
foreach s 1 -1
 alterparam ksg=$s
 alterparam kvv=1
 alterparam kii=0
 reset
 ac dec 40 1e3 1e10
 let v1 = v(outp)
 set p1 = $curplot
 alterparam kvv=0
 alterparam kii=1
 reset
 ac dec 40 1e3 1e10
 let tv = -({$p1}.v1+1)/{$p1}.v1
 let ti = -i(vpp)/(i(vpp)+1)
 let tl = (tv*ti-1)/(tv+ti+2)
 let tdb = db(tl)
 let tph = 180/pi*cph(tl)
 if $s = 1
  meas ac tmax_cm_db max tdb
 else
  meas ac fu_hz when tdb=0
  meas ac ph_fu find tph when tdb=0
  let pm_dm_deg = 180+ph_fu
  let fu_dm_mhz = fu_hz/1e6
  print pm_dm_deg fu_dm_mhz
 end
end
.endc
.end
