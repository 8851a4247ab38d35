# cases.tcl -- the sizing files of the tests: each is the default sizing with a few edits.
# Read by make_cases.tcl (which writes NAME.sizing here) and by the tests (which expect
# each case to pass, or to fail on the key given). Edits, applied in order:
#   set ROLE FIELD VALUE    the value of one field on the line of ROLE
#   top KEY VALUE           the line of a top-level key
#   drop PATTERN            the line matching PATTERN goes
#   after PATTERN TEXT      TEXT goes in as a line after the line matching PATTERN
#   sub PATTERN WITH        regsub on the line matching PATTERN
#   clear                   every line goes (the file keeps its generated header only)
# Each edit but clear must match exactly one line.

set cases {
    missing_device      devices.m_cs        {{drop {^\s*m_cs\s}}}
    missing_passive     passives.r_z        {{drop {^\s*r_z\s}}}
    missing_top_key     vcm                 {{drop {^vcm\s}}}
    missing_field       devices.m_cs.nf     {{sub {^\s*m_cs\s} {nf 10 } {}}}
    garbled_w           devices.m_cs.w      {{set m_cs w 6O}}
    garbled_res_l       passives.r_z.l      {{set r_z l 1.0.0}}
    garbled_current     currents.stage1_ua  {{sub {^\s*stage1_ua\s} {116.5} {11S.5}}}
    garbled_vdd         vdd                 {{top vdd 1,8}}
    garbled_entry       devices.m_cs        {{sub {^\s*m_cs\s} {count 1} {count}}}
    garbled_unclosed    devices.m_cs        {{sub {^\s*m_cs\s} {\}$} {}}}
    garbled_extra_close devices.m_cs        {{sub {^\s*m_cs\s} {\}$} {\}\}}}}
    garbled_quote       devices.m_cs        {{sub {^\s*m_cs\s} {nfet_01v8} {"nfet_01v8}}}
    unknown_device      devices.m_spare     {{after {^\s*m_cs\s} {    m_spare     {type nfet_01v8 w 1 l 0.15 nf 1 count 1}}}}
    unknown_top_key     corner              {{after {^vcm\s} {corner tt}}}
    unknown_field       devices.m_cs.m      {{sub {^\s*m_cs\s} {count 1} {count 1 m 2}}}
    duplicate_device    devices.m_cs        {{after {^\s*m_cs\s} {    m_cs        {type nfet_01v8 w 60 l 0.5 nf 10 count 1}}}}
    duplicate_field     devices.m_cs.w      {{sub {^\s*m_cs\s} {count 1} {count 1 w 70}}}
    duplicate_field_last devices.m_pd_o1.type {{sub {^\s*m_pd_o1\s} {count 1} {count 1 type nfet_01v8}}}
    passive_in_devices  devices.r_z         {{drop {^\s*r_z\s}} {after {^\s*m_cs\s} {    r_z         {type res_high_po_0p35 l 1 count 1}}}}
    unknown_type        devices.m_cs.type   {{set m_cs type pfet_01v8}}
    unknown_res_type    passives.r_z.type   {{set r_z type res_generic_po}}
    wrong_kit_type      devices.m_cs.type   {{set m_cs type nokit_nfet_01v8}}
    wrong_kit_cell      cell                {{top cell nokit_ota}}
    negative_w          devices.m_cs.w      {{set m_cs w -60}}
    zero_w              devices.m_cs.w      {{set m_cs w 0}}
    negative_l          devices.m_src.l     {{set m_src l -0.5}}
    zero_l              devices.m_src.l     {{set m_src l 0}}
    zero_res_l          passives.r_z.l      {{set r_z l 0}}
    negative_cap_w      passives.c_z.w      {{set c_z w -20}}
    finger_width        devices.m_st_ld.w   {{set m_st_ld w 0.41}}
    finger_width_nf     devices.m_cs.w      {{set m_cs w 4.1}}
    nfet_l              devices.m_cs.l      {{set m_cs l 0.14}}
    nfet_lvt_l          devices.m_in_n_p.l  {{set m_in_n_p l 0.14}}
    pfet_l              devices.m_src.l     {{set m_src l 0.14}}
    pfet_lvt_l          devices.m_in_p_p.l  {{set m_in_p_p l 0.34}}
    res_l_low           passives.r_z.l      {{set r_z l 0.49}}
    res_l_high          passives.r_dv_1.l   {{set r_dv_1 l 4000.1}}
    cap_w_low           passives.c_z.w      {{set c_z w 1.99}}
    cap_w_high          passives.c_z.w      {{set c_z w 30.1}}
    cap_l_low           passives.c_z.l      {{set c_z l 1.99}}
    cap_l_high          passives.c_z.l      {{set c_z l 30.1}}
    mos_w_high          devices.m_cs.w      {{set m_cs w 1000.1} {set m_cs nf 64}}
    mos_w_hair_high     devices.m_cs.w      {{set m_cs w 1000.000000001} {set m_cs nf 64}}
    huge_w              devices.m_tail_n.w  {{set m_tail_n w 1e309}}
    huge_current        currents.stage1_ua  {{sub {^\s*stage1_ua\s} {116.5} {-1e309}}}
    finger_width_high   devices.m_cs.w      {{set m_cs w 201}}
    nfet_l_high         devices.m_cs.l      {{set m_cs l 20.01}}
    pfet_lvt_l_high     devices.m_in_p_p.l  {{set m_in_p_p l 20.01}}
    nf_high             devices.m_cs.nf     {{set m_cs nf 65} {set m_cs w 65}}
    count_high          devices.m_cs.count  {{set m_cs count 17}}
    count_high_passive  passives.c_z.count  {{set c_z count 17}}
    empty               file                {{clear}}
    nf_zero             devices.m_cs.nf     {{set m_cs nf 0}}
    nf_fraction         devices.m_cs.nf     {{set m_cs nf 1.5}}
    count_zero          devices.m_cs.count  {{set m_cs count 0}}
    count_fraction      passives.r_z.count  {{set r_z count 1.5}}
    vdd_zero            vdd                 {{top vdd 0}}
    vdd_high            vdd                 {{top vdd 2.01}}
    vcm_zero            vcm                 {{top vcm 0}}
    vcm_at_vdd          vcm                 {{top vcm 1.8}}
    current_negative    currents.startup_ua {{sub {^\s*startup_ua\s} {0.6} {-0.1}}}
    layout_finger       devices.m_en_n      {{set m_en_n w 0.89}}
    missing_ratio       ratios.cmfb_over_rf {{drop {^\s*cmfb_over_rf\s}}}
    garbled_ratio       ratios.cmfb_over_rf {{sub {^\s*cmfb_over_rf\s} {7.81} {1S.7}}}
    zero_ratio          ratios.cmfb_over_rf {{sub {^\s*cmfb_over_rf\s} {7.81} {0}}}
    unknown_ratio       ratios.dm_over_cm   {{after {^\s*cmfb_over_rf\s} {    dm_over_cm 2}}}
    missing_pull_ratio  ratios.pull_over_tail {{drop {^\s*pull_over_tail\s}}}
    negative_pull_ratio ratios.pull_over_tail {{sub {^\s*pull_over_tail\s} {0.067} {-0.1}}}
    missing_a1cm_ratio  ratios.a1cm_least   {{drop {^\s*a1cm_least\s}}}
    zero_a1cm_ratio     ratios.a1cm_least   {{sub {^\s*a1cm_least\s} {6.39} {0}}}
    layout_finger_long  devices.m_cm_fp     {{set m_cm_fp w 0.89} {set m_cm_fp l 17.9}}

    inside_finger_width pass {{set m_cs w 4.2} {set m_cs l 18}}
    inside_layout_finger pass {{set m_en_n w 0.9}}
    inside_layout_finger_long pass {{set m_cm_fp w 0.42} {set m_cm_fp l 18}}
    inside_nfet_l       pass {{set m_cs l 0.15}}
    inside_nfet_lvt_l   pass {{set m_in_n_p l 0.15}}
    inside_pfet_l       pass {{set m_src l 0.15}}
    inside_pfet_lvt_l   pass {{set m_in_p_p l 0.35}}
    inside_res_l_low    pass {{set r_z l 0.5}}
    inside_res_l_high   pass {{set r_dv_1 l 4000}}
    inside_cap_low      pass {{set c_z w 2} {set c_z l 2}}
    inside_cap_high     pass {{set c_z w 30} {set c_z l 30}}
    inside_vdd          pass {{top vdd 2}}
    inside_vcm          pass {{top vcm 1.79}}
    inside_ratio_small  pass {{sub {^\s*cmfb_over_rf\s} {7.81} {1e-9}}}
    inside_pull_ratio_small pass {{sub {^\s*pull_over_tail\s} {0.067} {1e-9}}}
    inside_a1cm_ratio_small pass {{sub {^\s*a1cm_least\s} {6.39} {1e-9}}}
    inside_current_zero pass {{sub {^\s*startup_ua\s} {0.6} {0}}}
    count_two           pass {{set m_cs count 2} {set c_z count 2}}
    inside_mos_w_high   pass {{set m_cs w 1000} {set m_cs nf 64}}
    inside_finger_high  pass {{set m_cs w 200}}
    inside_nfet_l_high  pass {{set m_cs l 20}}
    inside_pfet_lvt_l_high pass {{set m_in_p_p l 20}}
    inside_nf_high      pass {{set m_cs nf 64} {set m_cs w 64}}
    inside_count_high   pass {{set m_cs count 16} {set c_z count 16}}
    inside_draw_high    pass {{set m_tail_n w 1000} {set m_tail_n nf 50} {set m_tail_n l 20} {set m_tail_p nf 64} {set m_pd_o1 count 16} {set c_z w 30} {set c_z l 30} {set r_dv_1 l 4000}}
    comment_inside      pass {{after {^\s*m_cs\s} {    # a comment inside the devices block}}}
    leading_zero        pass {{set m_cs w 060} {set m_cs nf 010} {set c_z w 026} {set c_z l 026} {top vdd 01.8} {sub {^\s*startup_ua\s} {0.6} {00.6}}}
    leading_zero_eight  pass {{set m_cs w 08} {set m_cs nf 08} {set m_cs l 08} {set m_cs count 01}}
}
