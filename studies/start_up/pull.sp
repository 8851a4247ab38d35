* pull: the rail detectors' pull currents against the stage-1 tail currents (schematic)
* Device currents by name, so it needs --schematic. xdut: the operating point of bench op
* (the TIA's feedback resistors, EN high): the stage-1 tail currents (tail_p_ua, tail_n_ua).
* xdet: a second copy whose sense ports are driven by vsense, at 0.2 V (below vlo, the low
* detector trips) and then 1.4 V (above vhi, the high detector trips). A detector's pull
* devices mirror its diode 4:1 (m_dl_p, m_dl_n and m_dl_c against m_dl_ld; m_dh_p and m_dh_n
* against m_dh_ld), so the pull on each stage-1 output, and on the CMFB's reference-side
* diode, is 4 times the tripped diode's current (pull_lo_ua, pull_hi_ua): the detector's
* tail current less what its bleeder (m_dl_b, m_dh_b) takes.
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en inp inn outp outn outp outn lstia_ota
.nodeset v(inn)=0.8 v(inp)=0.8 v(outn)=0.8 v(outp)=0.8 v(xdut.o1p)=0.7 v(xdut.o1n)=0.7
.nodeset v(xdut.xcm.vcms)=0.8 v(xdut.xcm.vcmref)=0.8 v(xdut.xcm.vpark)=0.8
.nodeset v(xdut.pref)=0.65 v(xdut.nref)=0.72 v(xdut.xbias.nrs)=0.1
rfp outp inn 4k
rfn outn inp 4k
xdet vdd 0 en dinp dinn doutp doutn sense sense lstia_ota
.nodeset v(xdet.pref)=0.65 v(xdet.nref)=0.72 v(xdet.xbias.nrs)=0.1
rdfp doutp dinn 4k
rdfn doutn dinp 4k
vsense sense 0 dc 0.2
.control
option gmin=1e-10
op
let tail_p_ua = abs(@m.xdut.xs1.xm_tail_p.msky130_fd_pr__pfet_01v8[id])*1e6
let tail_n_ua = abs(@m.xdut.xs1.xm_tail_n.msky130_fd_pr__nfet_01v8[id])*1e6
let pull_lo_ua = 4*abs(@m.xdet.xcm.xm_dl_ld.msky130_fd_pr__nfet_01v8[id])*1e6
set p_lo = $curplot
alter vsense dc 1.4
op
let pull_hi_ua = 4*abs(@m.xdet.xcm.xm_dh_ld.msky130_fd_pr__pfet_01v8[id])*1e6
let tail_p_ua = {$p_lo}.tail_p_ua
let tail_n_ua = {$p_lo}.tail_n_ua
let pull_lo_ua = {$p_lo}.pull_lo_ua
* the lesser pull against the pfet tail: min(a, b) = (a + b - |a - b|)/2
let pull_over_tail = (pull_lo_ua + pull_hi_ua - abs(pull_lo_ua - pull_hi_ua))/2/tail_p_ua
print tail_p_ua tail_n_ua pull_lo_ua pull_hi_ua pull_over_tail
.endc
.end
