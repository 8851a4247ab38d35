* op: stage currents, gm/ID and saturation margins of the first cut (schematic)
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
let idd_ma = -i(vdd)*1e3
let i1_ua = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let i1p_ua = @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let i2_ua = @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[id]*1e6
let gmid_n = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[id]
let gm1_ms = (@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[gm]+@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[gm])*1e3
let gm2_ms = @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[gm]*1e3
let vocm = (v(outp)+v(outn))/2
let m_tail_n = @m.xdut.xs1.xm_tail_n.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xs1.xm_tail_n.msky130_fd_pr__nfet_01v8[vdsat]
let m_tail_p = @m.xdut.xs1.xm_tail_p.msky130_fd_pr__pfet_01v8[vds]-@m.xdut.xs1.xm_tail_p.msky130_fd_pr__pfet_01v8[vdsat]
let m_in_n = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_in_p = @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[vds]-@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let v_dl = v(xdut.xcm.dl)
let v_dh = v(xdut.xcm.dh)
print idd_ma i1_ua i1p_ua i2_ua gmid_n gm1_ms gm2_ms vocm m_tail_n m_tail_p m_in_n m_in_p v_dl v_dh
.endc
.end
