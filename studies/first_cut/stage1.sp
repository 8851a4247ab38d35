* stage1: per-side current of stage 1 of lstia_ota, read by device name (schematic runs only)
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en inp inn outp outn outp outn lstia_ota
rfp outp inn 4k
rfn outn inp 4k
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
let i1n_ua = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let i1p_ua = abs(@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let itail_n_ua = @m.xdut.xs1.xm_tail_n.msky130_fd_pr__nfet_01v8[id]*1e6
print i1n_ua i1p_ua itail_n_ua
.endc
.end
