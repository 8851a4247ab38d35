* noise_tia_hand: lstia_ota in the TIA network of bench noise, and what a hand sum of vn_tia_nv needs (schematic)
.param vdd=1.8 rf=4k cf=2.2p cs=5p
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en inp inn outp outn outp outn lstia_ota
.nodeset v(inn)=0.86 v(inp)=0.86 v(outn)=0.86 v(outp)=0.86 v(xdut.o1p)=0.7 v(xdut.o1n)=0.7
.nodeset v(xdut.xcm.vcms)=0.86 v(xdut.xcm.vcmref)=0.86 v(xdut.xcm.vpark)=0.86
.nodeset v(xdut.pref)={vdd-1.15} v(xdut.nref)=0.72 v(xdut.xbias.nrs)=0.1

* CL
clp outp 0 1p
cln outn 0 1p

* DC loop closed through large inductors, open for AC
lfp outp inn 1e6
lfn outn inp 1e6

* vts in series with inp; Rf (noiseless), Cf and Cs on the network's side of it
vts ina inp dc 0 ac 1
rtp outp inn {rf} noisy=0
rtn outn ina {rf} noisy=0
ctp outp inn {cf}
ctn outn ina {cf}
csp ina 0 {cs}
csn inn 0 {cs}

* the circuit's temperature as a node voltage, in C
btemp tc 0 v=temper

.control
option gmin=1e-10
op
* operating point within the rails
let rng_hi = @vdd[dc] + 0.1
let rng_lo = -0.1
foreach node outp outn inp inn xdut.o1p xdut.o1n xdut.pref xdut.nref xdut.pb2 xdut.ncm xdut.pcm xdut.enb xdut.xcm.vcms xdut.xcm.vcmref xdut.xcm.vpark xdut.xbias.nrs xdut.xs1.tp xdut.xs1.tn
if v($node) > rng_hi
echo "Error: operating point: node $node lies above $&rng_hi V"
end
if v($node) < rng_lo
echo "Error: operating point: node $node lies below $&rng_lo V"
end
end
let temp_c = v(tc)

* input devices
let gm_in_n_p_ms = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gm_in_n_n_ms = @m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gm_in_p_p_ms = @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gm_in_p_n_ms = @m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gmid_in_n_p = gm_in_n_p_ms*1e-3/abs(@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[id])
let gmid_in_n_n = gm_in_n_n_ms*1e-3/abs(@m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[id])
let gmid_in_p_p = gm_in_p_p_ms*1e-3/abs(@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[id])
let gmid_in_p_n = gm_in_p_n_ms*1e-3/abs(@m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[id])
let l_in_n_p_um = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[l]*1e6
let l_in_n_n_um = @m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[l]*1e6
let l_in_p_p_um = @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[l]*1e6
let l_in_p_n_um = @m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[l]*1e6

* gate capacitance of each input device: ngspice's cgg is the intrinsic part alone, so the
* overlaps are added
let cg_in_n_p_pf = (@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[cgbo])*1e12
let cg_in_n_n_pf = (@m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[cgbo])*1e12
let cg_in_p_p_pf = (@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[cgso] + @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[cgbo])*1e12
let cg_in_p_n_pf = (@m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[cgso] + @m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[cgbo])*1e12

* stage 2, the outp side
let gm_cs_ms = @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_src_ms = @m.xdut.xs2p.xm_src.msky130_fd_pr__pfet_01v8[gm]*1e3
let gmid_cs = gm_cs_ms*1e-3/abs(@m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[id])
let gmid_src = gm_src_ms*1e-3/abs(@m.xdut.xs2p.xm_src.msky130_fd_pr__pfet_01v8[id])
let l_cs_um = @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[l]*1e6
let l_src_um = @m.xdut.xs2p.xm_src.msky130_fd_pr__pfet_01v8[l]*1e6
let c_o1_pf = (@m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[cgbo])*1e12

* CZ and RZ at the corner, from the kit's elements inside the cell: the mim capacitor, and
* the poly resistor's head and body
let cz_pf = @c.xdut.xs2p.xc_z.c1[capacitance]*1e12
let rz_kohm = (@r.xdut.xs2p.xr_z.x0.rhead[resistance] + @r.xdut.xs2p.xr_z.x0.rbody[resistance])*1e-3

* the network
let rf_kohm = @rtp[resistance]*1e-3
let cf_pf = @ctp[capacitance]*1e12
let cs_pf = @csp[capacitance]*1e12

* bias as magnitudes, against the noise table's VDS 0.5 V and VSB 0
let vds_in_n_p_v = abs(@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[vds])
let vsb_in_n_p_v = abs(@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[vbs])
let vds_in_p_p_v = abs(@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vsb_in_p_p_v = abs(@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[vbs])
let vds_cs_v = abs(@m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[vds])

print temp_c
print gm_in_n_p_ms gm_in_n_n_ms gm_in_p_p_ms gm_in_p_n_ms
print gmid_in_n_p gmid_in_n_n gmid_in_p_p gmid_in_p_n
print l_in_n_p_um l_in_n_n_um l_in_p_p_um l_in_p_n_um
print cg_in_n_p_pf cg_in_n_n_pf cg_in_p_p_pf cg_in_p_n_pf
print gm_cs_ms gm_src_ms gmid_cs gmid_src l_cs_um l_src_um c_o1_pf
print cz_pf rz_kohm rf_kohm cf_pf cs_pf
print vds_in_n_p_v vsb_in_n_p_v vds_in_p_p_v vsb_in_p_p_v vds_cs_v

* one point at 5 MHz, with each device's contribution
noise v(outp,outn) vts lin 1 5e6 5e6 1
setplot noise1
let vn_tia_nv = inoise_spectrum*1e9
print vn_tia_nv

* ngspice's own split, referred to vts: the inp side's two input devices, all four, stage
* 2's transistors and r_z on both sides, and the rest of the OTA
let gain = onoise_spectrum/inoise_spectrum
let vn_ng_in_n_p_nv = onoise.m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt/gain*1e9
let vn_ng_in_p_p_nv = onoise.m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
let s_in = onoise.m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt^2
let s_st2 = onoise.m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xs2p.xm_src.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xs2n.xm_cs.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xs2n.xm_src.msky130_fd_pr__pfet_01v8^2
let s_rz = onoise_r.xdut.xs2p.xr_z.x0.rhead^2 + onoise_r.xdut.xs2p.xr_z.x0.rbody^2 + onoise_r.xdut.xs2n.xr_z.x0.rhead^2 + onoise_r.xdut.xs2n.xr_z.x0.rbody^2
let vn_ng_in_nv = sqrt(s_in)/gain*1e9
let vn_ng_st2_nv = sqrt(s_st2)/gain*1e9
let vn_ng_rz_nv = sqrt(s_rz)/gain*1e9
let vn_ng_rest_nv = sqrt(onoise_spectrum^2 - s_in - s_st2 - s_rz)/gain*1e9
print vn_ng_in_n_p_nv vn_ng_in_p_p_nv vn_ng_in_nv vn_ng_st2_nv vn_ng_rz_nv vn_ng_rest_nv
.endc
.end
