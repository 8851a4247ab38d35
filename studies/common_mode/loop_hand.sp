* loop_hand: the TIA's differential and common-mode loop gain, the loop broken by hand at the OTA outputs
* A second computation of build/views/benches/loop.sp (Middlebrook double injection).
* The break: OTA side xop/xon, network side outp/outn (Rf, Cf, CL and the CMFB sense ports
* cmsp/cmsn, as in loop.sp). DC is closed through 1 MH inductors; the network side is driven
* in AC through 1 F capacitors; the OTA side drives a replica of all that it drives in the loop.
* T = -v(OTA side)/v(network side), differential or common mode; margin = 180 + phase at |T| = 1.
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the OTA under test: inputs on the network, outputs on the OTA side, sense on the network side
xdut vdd 0 en inp inn xop xon outp outn lstia_ota
* the replica's OTA: loads the OTA side with the CMFB sense network (r_sen, c_sen and the vcms
* node of a real cell) and its inputs load the replica inputs as the OTA's inputs load the
* network. Its outputs close its own DC loop through 1 MH inductors onto the OTA side, so at
* DC it is the OTA's twin in parallel (same inputs, same sensed common mode, same operating
* point); in AC its outputs are open.
xrep vdd 0 en rinp rinn ropx ronx xop xon lstia_ota
lrp ropx xop 1e6
lrn ronx xon 1e6
* start from the output common mode of the sizing, the stage-1 outputs near the stage-2 gates
.nodeset v(inn)=0.8 v(inp)=0.8 v(outn)=0.8 v(outp)=0.8 v(xon)=0.8 v(xop)=0.8 v(xdut.o1p)=0.7 v(xdut.o1n)=0.7
.nodeset v(xdut.xcm.vcms)=0.8 v(xdut.xcm.vcmref)=0.8 v(xdut.xcm.vpark)=0.8
* the reference at its running state, away from the zero-current one
.nodeset v(xdut.pref)=0.65 v(xdut.nref)=0.72 v(xdut.xbias.nrs)=0.1
* the same for the replica's OTA
.nodeset v(rinn)=0.8 v(rinp)=0.8 v(ropx)=0.8 v(ronx)=0.8 v(xrep.o1p)=0.7 v(xrep.o1n)=0.7
.nodeset v(xrep.xcm.vcms)=0.8 v(xrep.xcm.vcmref)=0.8 v(xrep.xcm.vpark)=0.8
.nodeset v(xrep.pref)=0.65 v(xrep.nref)=0.72 v(xrep.xbias.nrs)=0.1
* the break: DC closed through large inductors, AC driven through large capacitors
lbp xop outp 1e6
lbn xon outn 1e6
vtp tp 0 dc 0 ac 0
vtn tn 0 dc 0 ac 0
ctp tp outp 1
ctn tn outn 1
* the TIA's network on the network side: Rf and Cf from each output to the opposite input,
* Cs on each input, CL on each output
rfp outp inn 4k
rfn outn inp 4k
cfp outp inn 2.2p
cfn outn inp 2.2p
csp inp 0 5p
csn inn 0 5p
clp outp 0 1p
cln outn 0 1p
* its replica on the OTA side: Rf and Cf to the replica inputs, Cs there, CL
rrfp xop rinn 4k
rrfn xon rinp 4k
crfp xop rinn 2.2p
crfn xon rinp 2.2p
crsp rinp 0 5p
crsn rinn 0 5p
crlp xop 0 1p
crln xon 0 1p
.control
op
foreach node outp outn inp inn xop xon rinp rinn ropx ronx xdut.o1p xdut.o1n xrep.o1p xrep.o1n xdut.xcm.vcms xrep.xcm.vcms xdut.pref xdut.nref xdut.pb2 xdut.ncm xdut.pcm xrep.ncm xrep.pcm
if v($node) > 1.9
echo "Error: operating point: node $node lies above 1.9 V"
end
if v($node) < -0.1
echo "Error: operating point: node $node lies below -0.1 V"
end
end
* the replica's OTA at the OTA's operating point: differences of its stage-1 outputs and tail gates
let d_o1_mv = (v(xrep.o1p) - v(xdut.o1p))*1e3
let d_ncm_mv = (v(xrep.ncm) - v(xdut.ncm))*1e3
let d_pcm_mv = (v(xrep.pcm) - v(xdut.pcm))*1e3
print d_o1_mv d_ncm_mv d_pcm_mv
* the differential loop: test sources in anti-phase
alter @vtp[acmag]=1
alter @vtn[acmag]=1
alter @vtn[acphase]=180
ac dec 40 1e3 1e10
let tl_dm = -(v(xop) - v(xon))/(v(outp) - v(outn))
let lg_db = db(tl_dm)
let lg_ph = 180/pi*cph(tl_dm)
let lg_fr = real(frequency)
let lg_n = length(lg_db)
let lg_k = 1
let lg_x = 0
let lg_f = 0
let lg_p = 0
while lg_k lt lg_n
let lg_a = lg_db[lg_k-1]
let lg_b = lg_db[lg_k]
if (lg_a ge 0 and lg_b lt 0) or (lg_a lt 0 and lg_b ge 0)
let lg_x = lg_x + 1
let lg_t = lg_a/(lg_a - lg_b)
let lg_f = exp(ln(lg_fr[lg_k-1]) + lg_t*(ln(lg_fr[lg_k]) - ln(lg_fr[lg_k-1])))
let lg_p = lg_ph[lg_k-1] + lg_t*(lg_ph[lg_k] - lg_ph[lg_k-1])
end
let lg_k = lg_k + 1
end
let lg_r = real(tl_dm)
let sign_dm_1k = (lg_r[0] gt 0) - (lg_r[0] lt 0)
let gain_dm_1k_db = lg_db[0]
print sign_dm_1k gain_dm_1k_db
let fu_mhz = lg_f/1e6
let pm_dm_deg = 180 + lg_p
if sign_dm_1k le 0
echo "pm_dm_deg: the loop is positive feedback at the sweep's first point; the figure 0 fails"
let pm_dm_deg = 0
end
if lg_x ne 1
echo "pm_dm_deg: |loop gain| crosses 1 $&lg_x times in the sweep, not once; the figure 0 fails"
let pm_dm_deg = 0
let fu_mhz = 0
end
print pm_dm_deg fu_mhz
* the common-mode loop: test sources in phase
alter @vtn[acphase]=0
ac dec 40 1e3 1e10
let tl_cm = -(v(xop) + v(xon))/(v(outp) + v(outn))
let lg_db = db(tl_cm)
let lg_ph = 180/pi*cph(tl_cm)
let lg_fr = real(frequency)
let lg_n = length(lg_db)
let lg_k = 1
let lg_x = 0
let lg_f = 0
let lg_p = 0
while lg_k lt lg_n
let lg_a = lg_db[lg_k-1]
let lg_b = lg_db[lg_k]
if (lg_a ge 0 and lg_b lt 0) or (lg_a lt 0 and lg_b ge 0)
let lg_x = lg_x + 1
let lg_t = lg_a/(lg_a - lg_b)
let lg_f = exp(ln(lg_fr[lg_k-1]) + lg_t*(ln(lg_fr[lg_k]) - ln(lg_fr[lg_k-1])))
let lg_p = lg_ph[lg_k-1] + lg_t*(lg_ph[lg_k] - lg_ph[lg_k-1])
end
let lg_k = lg_k + 1
end
let lg_r = real(tl_cm)
let sign_cm_1k = (lg_r[0] gt 0) - (lg_r[0] lt 0)
let gain_cm_1k_db = lg_db[0]
print sign_cm_1k gain_cm_1k_db
let fu_cm_mhz = lg_f/1e6
let pm_cm_deg = 180 + lg_p
if sign_cm_1k le 0
echo "pm_cm_deg: the loop is positive feedback at the sweep's first point; the figure 0 fails"
let pm_cm_deg = 0
end
if lg_x ne 1
echo "pm_cm_deg: |loop gain| crosses 1 $&lg_x times in the sweep, not once; the figure 0 fails"
let pm_cm_deg = 0
let fu_cm_mhz = 0
end
print pm_cm_deg fu_cm_mhz
.endc
.end
