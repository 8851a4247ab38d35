* noise_hand: a hand sum of the differential input-referred noise at 5 MHz from the operating point's gm (schematic)
* The bench of build/views/benches/noise.sp (load, DC loop through inductors, vin through 1 F
* capacitors), its figure vn_nv printed again beside the hand sum vn_hand_nv. Needs --schematic
* (device parameters by name). Thermal channel noise only, 4kT*gamma*gm a device, T = 300.15 K.
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en inp inn outp outn outp outn lstia_ota
* start from the output common mode of the sizing, the stage-1 outputs near the stage-2 gates
.nodeset v(inn)=0.8 v(inp)=0.8 v(outn)=0.8 v(outp)=0.8 v(xdut.o1p)=0.7 v(xdut.o1n)=0.7
.nodeset v(xdut.xcm.vcms)=0.8 v(xdut.xcm.vcmref)=0.8 v(xdut.xcm.vpark)=0.8
* the reference at its running state, away from the zero-current one
.nodeset v(xdut.pref)=0.65 v(xdut.nref)=0.72 v(xdut.xbias.nrs)=0.1
* the specification's load: 4 kOhm from each output to the output common mode, 1 pF to ground
rlp outp ocm 4k
rln outn ocm 4k
clp outp 0 1p
cln outn 0 1p
* DC loop closed through large inductors, open for AC
lfp outp inn 1e6
lfn outn inp 1e6
* vin across the differential input, half on each side through large capacitors
vin vx 0 dc 0 ac 1
esp sp 0 vx 0 0.5
esn sn 0 vx 0 -0.5
cip sp inp 1
cin sn inn 1
* the Miller capacitor CZ of stage 2 (mim 26 um x 26 um) at the corner's capacitance, in pF, as
* a voltage the control block reads
vcz cz_pf 0 {(camimc*26*26 + cpmimc*4*26)*1e12}
.control
op
foreach node outp outn inp inn xdut.o1p xdut.o1n xdut.pref xdut.nref xdut.pb2 xdut.ncm xdut.pcm xdut.enb xdut.xcm.vcms xdut.xcm.vcmref xdut.xcm.vpark xdut.xbias.nrs xdut.xs1.tp xdut.xs1.tn
if v($node) > 1.9
echo "Error: operating point: node $node lies above 1.9 V"
end
if v($node) < -0.1
echo "Error: operating point: node $node lies below -0.1 V"
end
end
* gm of the input devices, each side, in mS
let gmn_p_ms = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gmn_n_ms = @m.xdut.xs1.xm_in_n_n.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gmp_p_ms = @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gmp_n_ms = @m.xdut.xs1.xm_in_p_n.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
* gm/ID of the input devices: weak inversion near 1/(n UT), about 30 /V
let gmid_n = @m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid_p = @m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt[id]
* gm of the tails
let gm_tail_n_ms = @m.xdut.xs1.xm_tail_n.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_tail_p_ms = @m.xdut.xs1.xm_tail_p.msky130_fd_pr__pfet_01v8[gm]*1e3
* gm of stage 2, the outp side: common source and its current source
let gm_cs_ms = @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_src_ms = @m.xdut.xs2p.xm_src.msky130_fd_pr__pfet_01v8[gm]*1e3
* the stage-1 output node's capacitance to AC ground: the common source's gate
let c_o1_pf = @m.xdut.xs2p.xm_cs.msky130_fd_pr__nfet_01v8[cgg]*1e12
let cz_pf = v(cz_pf)
print gmn_p_ms gmn_n_ms gmp_p_ms gmp_n_ms gmid_n gmid_p gm_tail_n_ms gm_tail_p_ms gm_cs_ms gm_src_ms c_o1_pf cz_pf
* the hand sum
let gamma = 2/3
let kt4 = 4*1.380649e-23*300.15
let w = 2*pi*5e6
* the pair: each side's nfet and pfet in parallel, gm1 = gmn + gmp; the two sides add
let gm1 = (gmn_p_ms + gmp_p_ms)*1e-3
let sv_pair = 2*kt4*gamma/gm1
* the tails: their noise splits equally into the two sides, a common-mode current that the
* differential output does not see (the CMFB takes it); zero in this sum
let sv_tail = 0
* stage 2: its noise current i2 at a side's output, referred to that side's input by
* |Y1 + Yc| / (gm1 |gm2 - Yc|), Yc = the Miller branch RZ + CZ, Y1 = j w C(o1); the load does
* not enter. RZ: res_high_po_0p35 l = 1, taken as 2.3 kOhm (about 800 Ohm a square)
let rz = 2300
let zc = rz + 1/(j(w)*cz_pf*1e-12)
let yc = 1/zc
let y1 = j(w)*c_o1_pf*1e-12
let gm2 = gm_cs_ms*1e-3
let k2 = abs((y1 + yc)/(gm1*(gm2 - yc)))
let sv_st2 = 2*kt4*gamma*(gm_cs_ms + gm_src_ms)*1e-3*k2^2
* the load, 4 kOhm a side to the output common mode, referred the same way (not in the pair,
* tails and stage 2 of the issue; printed apart and added)
let sv_load = 2*kt4/4e3*k2^2
let vn_pair_nv = sqrt(sv_pair)*1e9
let vn_st2_nv = sqrt(sv_st2)*1e9
let vn_load_nv = sqrt(sv_load)*1e9
let vn_hand_nv = sqrt(sv_pair + sv_tail + sv_st2 + sv_load)*1e9
print vn_pair_nv vn_st2_nv vn_load_nv vn_hand_nv
set pv_op = $curplot
* one summary point: ngspice keeps each device's contribution in noise1
noise v(outp,outn) vin lin 1 5e6 5e6 1
setplot noise1
* one point, at 5 MHz: the bench's figure
let vn_nv = inoise_spectrum*1e9
print vn_nv
let hand_over_bench = {$pv_op}.vn_hand_nv/vn_nv
print hand_over_bench
* diagnosis: the channel noise of one input device of each kind, from ngspice's contributions,
* referred to the differential input, and the gamma it implies, 4kT gamma gm / gm1^2 (not an
* independent figure: it reads gamma back from the model)
let gain_v = onoise_spectrum/inoise_spectrum
let vn_dev_n_nv = noise1.onoise.m.xdut.xs1.xm_in_n_p.msky130_fd_pr__nfet_01v8_lvt.id/gain_v*1e9
let vn_dev_p_nv = noise1.onoise.m.xdut.xs1.xm_in_p_p.msky130_fd_pr__pfet_01v8_lvt.id/gain_v*1e9
let gamma_n_model = (vn_dev_n_nv*1e-9*{$pv_op}.gm1)^2/({$pv_op}.kt4*{$pv_op}.gmn_p_ms*1e-3)
let gamma_p_model = (vn_dev_p_nv*1e-9*{$pv_op}.gm1)^2/({$pv_op}.kt4*{$pv_op}.gmp_p_ms*1e-3)
print vn_dev_n_nv vn_dev_p_nv gamma_n_model gamma_p_model
.endc
.end
