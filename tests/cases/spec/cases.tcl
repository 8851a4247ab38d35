# The spec files of tests/spec.test: each is the default spec with a few edits, in the
# forms that tests/cases/cases.tcl lists. Each case passes, or fails on the key given.

set cases {
    missing_rf          rf_kohm             {{drop {^rf_kohm\s}}}
    missing_cf          cf_pf               {{drop {^cf_pf\s}}}
    missing_cs          cs_pf               {{drop {^cs_pf\s}}}
    missing_cl          cl_pf               {{drop {^cl_pf\s}}}
    missing_noise_margin margins.noise_pct  {{drop {^\s*noise_pct\s}}}
    missing_pm_margin   margins.pm_deg      {{drop {^\s*pm_deg\s}}}
    missing_idd_margin  margins.idd_pct     {{drop {^\s*idd_pct\s}}}
    missing_headroom    margins.headroom_mv {{drop {^\s*headroom_mv\s}}}
    missing_pair        pairs.pfet_01v8_lvt {{drop {^\s*pfet_01v8_lvt\s}}}
    missing_gmid        pairs.pfet_01v8_lvt.gmid {{sub {^\s*pfet_01v8_lvt\s} {gmid 15.52 } {}}}
    missing_l           pairs.nfet_01v8_lvt.l {{sub {^\s*nfet_01v8_lvt\s} { l 1} {}}}
    empty               file                {{clear}}

    rf_low              rf_kohm             {{top rf_kohm 3.99}}
    rf_high             rf_kohm             {{top rf_kohm 7.51}}
    rf_ohm              rf_ohm              {{sub {^rf_kohm\s} {rf_kohm 4} {rf_ohm 4000}}}
    rf_no_unit          rf                  {{sub {^rf_kohm\s} {rf_kohm} {rf}}}
    rf_suffix           rf_kohm             {{top rf_kohm 4k}}
    rf_unit_word        rf_kohm             {{top rf_kohm {\{4 kOhm\}}}}
    garbled_rf          rf_kohm             {{top rf_kohm 4.0.0}}
    not_sourced         rf_kohm             {{top rf_kohm {\{[exit 7]\}}}}
    duplicate_rf        rf_kohm             {{after {^cl_pf\s} {rf_kohm 5}}}
    cf_zero             cf_pf               {{top cf_pf 0}}
    cf_ff               cf_ff               {{sub {^cf_pf\s} {cf_pf   2.2} {cf_ff 2200}}}
    cf_and_pole         pole_mhz            {{after {^cf_pf\s} {pole_mhz 18}}}
    pole_and_cf         cf_pf               {{sub {^cf_pf\s} {cf_pf   2.2} {pole_mhz 18}} {after {^pole_mhz\s} {cf_pf 2.2}}}
    pole_zero           pole_mhz            {{sub {^cf_pf\s} {cf_pf   2.2} {pole_mhz 0}}}
    pole_hz             pole_hz             {{sub {^cf_pf\s} {cf_pf   2.2} {pole_hz 18e6}}}
    cs_negative         cs_pf               {{top cs_pf -0.001}}
    cl_negative         cl_pf               {{top cl_pf -0.001}}
    cs_ff               cs_ff               {{sub {^cs_pf\s} {cs_pf   5} {cs_ff 5000}}}
    cl_suffix           cl_pf               {{top cl_pf 1pF}}
    huge_cs             cs_pf               {{top cs_pf 1e309}}
    vocm                vocm_v              {{after {^cl_pf\s} {vocm_v 0.9}}}
    limit_given         noise_nv            {{after {^cl_pf\s} {noise_nv 6}}}
    margin_at_top       noise_pct           {{after {^cl_pf\s} {noise_pct 25}}}
    unknown_top_key     corner              {{after {^cl_pf\s} {corner tt_27}}}

    noise_negative      margins.noise_pct   {{sub {^\s*noise_pct\s} {25} {-0.1}}}
    noise_full          margins.noise_pct   {{sub {^\s*noise_pct\s} {25} {100}}}
    idd_negative        margins.idd_pct     {{sub {^\s*idd_pct\s} {15} {-0.1}}}
    idd_full            margins.idd_pct     {{sub {^\s*idd_pct\s} {15} {100}}}
    pm_negative         margins.pm_deg      {{sub {^\s*pm_deg\s} {5} {-0.1}}}
    pm_high             margins.pm_deg      {{sub {^\s*pm_deg\s} {5} {125}}}
    headroom_negative   margins.headroom_mv {{sub {^\s*headroom_mv\s} {50} {-0.1}}}
    headroom_vdd        margins.headroom_mv {{sub {^\s*headroom_mv\s} {50} {1800}}}
    noise_db            margins.noise_db    {{sub {^\s*noise_pct\s} {noise_pct} {noise_db}}}
    unknown_margin      margins.swing_pct   {{after {^\s*noise_pct\s} {    swing_pct 10}}}
    garbled_margin      margins.idd_pct     {{sub {^\s*idd_pct\s} {15} {1S}}}

    unknown_pair        pairs.nfet_01v8     {{after {^\s*nfet_01v8_lvt\s} {    nfet_01v8 {gmid 20 l 1}}}}
    wrong_kit_pair      pairs.nokit_nfet_01v8_lvt {{sub {^\s*nfet_01v8_lvt\s} {nfet_01v8_lvt} {nokit_nfet_01v8_lvt}}}
    unknown_pair_field  pairs.nfet_01v8_lvt.w {{sub {^\s*nfet_01v8_lvt\s} {l 1\}} {l 1 w 5\}}}}
    duplicate_pair_field pairs.nfet_01v8_lvt.gmid {{sub {^\s*nfet_01v8_lvt\s} {l 1\}} {l 1 gmid 20\}}}}
    gmid_zero           pairs.nfet_01v8_lvt.gmid {{set nfet_01v8_lvt gmid 0}}
    gmid_high           pairs.nfet_01v8_lvt.gmid {{set nfet_01v8_lvt gmid 29.15}}
    gmid_garbled        pairs.pfet_01v8_lvt.gmid {{set pfet_01v8_lvt gmid 2O}}
    gmid_empty          pairs.pfet_01v8_lvt.gmid {{set pfet_01v8_lvt gmid {\{\}}}}
    gmid_three          pairs.pfet_01v8_lvt.gmid {{set pfet_01v8_lvt gmid {\{15 20 25\}}}}
    gmid_range_down     pairs.pfet_01v8_lvt.gmid {{set pfet_01v8_lvt gmid {\{25 15\}}}}
    gmid_range_flat     pairs.pfet_01v8_lvt.gmid {{set pfet_01v8_lvt gmid {\{15 15\}}}}
    gmid_range_low      pairs.pfet_01v8_lvt.gmid {{set pfet_01v8_lvt gmid {\{0 25\}}}}
    gmid_range_high     pairs.pfet_01v8_lvt.gmid {{set pfet_01v8_lvt gmid {\{15 29.15\}}}}
    nfet_l_short        pairs.nfet_01v8_lvt.l {{set nfet_01v8_lvt l 0.14}}
    nfet_l_long         pairs.nfet_01v8_lvt.l {{set nfet_01v8_lvt l 4.01}}
    pfet_l_short        pairs.pfet_01v8_lvt.l {{set pfet_01v8_lvt l 0.34}}
    pfet_l_long         pairs.pfet_01v8_lvt.l {{set pfet_01v8_lvt l 4.01}}
    pfet_l_between      pairs.pfet_01v8_lvt.l {{set pfet_01v8_lvt l 0.6}}
    pfet_l_nfet_length  pairs.pfet_01v8_lvt.l {{set pfet_01v8_lvt l 0.25}}
    l_range_between     pairs.pfet_01v8_lvt.l {{set pfet_01v8_lvt l {\{0.6 2\}}}}
    l_range_down        pairs.pfet_01v8_lvt.l {{set pfet_01v8_lvt l {\{2 0.5\}}}}
    l_garbled           pairs.nfet_01v8_lvt.l {{set nfet_01v8_lvt l 1.O}}
    garbled_unclosed    pairs.nfet_01v8_lvt {{sub {^\s*nfet_01v8_lvt\s} {\}$} {}}}
    garbled_extra_close pairs.nfet_01v8_lvt {{sub {^\s*nfet_01v8_lvt\s} {\}$} {\}\}}}}
    garbled_quote       pairs.nfet_01v8_lvt {{sub {^\s*nfet_01v8_lvt\s} {gmid} {"gmid}}}

    inside_rf_high      pass {{top rf_kohm 7.5}}
    inside_cf_small     pass {{top cf_pf 1e-9}}
    inside_pole         pass {{sub {^cf_pf\s} {cf_pf   2.2} {pole_mhz 18}}}
    inside_loads_zero   pass {{top cs_pf 0} {top cl_pf 0}}
    inside_margins_zero pass {{sub {^\s*noise_pct\s} {25} {0}} {sub {^\s*idd_pct\s} {15} {0}} {sub {^\s*pm_deg\s} {5} {0}} {sub {^\s*headroom_mv\s} {50} {0}}}
    inside_margins_high pass {{sub {^\s*noise_pct\s} {25} {99.9}} {sub {^\s*idd_pct\s} {15} {99.9}} {sub {^\s*pm_deg\s} {5} {124.9}} {sub {^\s*headroom_mv\s} {50} {1799.9}}}
    inside_gmid_small   pass {{set nfet_01v8_lvt gmid 1e-9}}
    inside_gmid_top     pass {{set nfet_01v8_lvt gmid 29.14} {set pfet_01v8_lvt gmid 29.14}}
    inside_gmid_range   pass {{set nfet_01v8_lvt gmid {\{15 25\}}} {set pfet_01v8_lvt gmid {\{1e-9 29.14\}}}}
    inside_l_short      pass {{set nfet_01v8_lvt l 0.15} {set pfet_01v8_lvt l 0.35}}
    inside_l_long       pass {{set nfet_01v8_lvt l 4} {set pfet_01v8_lvt l 4}}
    inside_l_range      pass {{set nfet_01v8_lvt l {\{0.15 4\}}} {set pfet_01v8_lvt l {\{0.5 2\}}}}
    comment_inside      pass {{after {^\s*noise_pct\s} {    # a comment inside the margins}}}
    leading_zero        pass {{top rf_kohm 07.5} {top cf_pf 02.2} {top cs_pf 08} {sub {^\s*headroom_mv\s} {50} {080}} {set nfet_01v8_lvt gmid 08} {set nfet_01v8_lvt l 01} {set pfet_01v8_lvt l {\{00.5 02\}}}}
}
