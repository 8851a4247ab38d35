# topology.tcl -- the circuit of lstia_ota: sub-blocks, their ports and how each device
# is wired. The sizing file gives every device its type and size; it cannot change a wire.
# Both the netlist emitter and the layout emitter read this file.

namespace eval ::lustersizer::topology {
    # Device kinds and the kit types each kind may take.
    variable kinds {
        nfet {nfet_01v8 nfet_01v8_lvt}
        pfet {pfet_01v8 pfet_01v8_lvt}
        res  {res_xhigh_po_0p35 res_xhigh_po_0p69 res_xhigh_po_1p41 res_high_po_0p35 res_high_po_0p69}
        cap  {cap_mim_m3_1}
    }

    # The top cell: its ports with their meaning, and its sub-block instances.
    variable top lstia_ota
    variable top_ports {
        vdd  "supply, 1.8 V"
        vss  "ground and substrate"
        en   "enable, high = on"
        inp  "non-inverting input (current in from the mixer)"
        inn  "inverting input"
        outp "non-inverting output"
        outn "inverting output"
        cmsp "CMFB sense input, joined to outp outside the cell (the loop bench alone breaks it)"
        cmsn "CMFB sense input, joined to outn outside the cell (the loop bench alone breaks it)"
    }
    variable instances {
        xbias lstia_ota_bias   {vdd vss en enb pref nref pb2}
        xs1   lstia_ota_stage1 {vdd vss inp inn o1p o1n pcm ncm}
        xcm   lstia_ota_cmfb   {vdd vss en enb cmsp cmsn inp inn pref nref ncm pcm o1p o1n}
        xs2p  lstia_ota_stage2 {vdd vss o1p outp pb2 enb}
        xs2n  lstia_ota_stage2 {vdd vss o1n outn pb2 enb}
    }

    # Sub-blocks, in netlist order. Each device line: role kind nets comment, where nets
    # are {drain gate source bulk} for a MOS, {r0 r1 body} for a resistor, {top bottom}
    # for a MIM capacitor (top plate first).
    variable subckts {
        lstia_ota_bias {
            about "self-biased reference with start-up, stage-2 bias and enable"
            ports {
                vdd  "supply"
                vss  "ground"
                en   "enable in, high = on"
                enb  "enable inverted, out"
                pref "pfet bias gate of the reference, out"
                nref "nfet bias gate of the reference, out"
                pb2  "pfet bias gate of the stage-2 current sources, out"
            }
            devices {
                {m_ref_pa   pfet {nref pref vdd vdd}  "reference: pfet mirror into the nfet diode"}
                {m_ref_pb   pfet {pref pref vdd vdd}  "reference: pfet diode"}
                {m_ref_na   nfet {nref nref vss vss}  "reference: nfet diode"}
                {m_ref_nb   nfet {pref nref nrs vss}  "reference: wide nfet over the resistor"}
                {r_ref      res  {nrs vss vss}        "reference: sets the current, n Vt ln(K) / R"}
                {m_st_ld    pfet {st enb vdd vdd}     "start-up: weak pull-up of the sense node"}
                {m_st_sense nfet {st nref vss vss}    "start-up: releases the kick once the reference runs"}
                {m_st_kick  nfet {pref st vss vss}    "start-up: pulls the pfet gate down from the zero-current state"}
                {m_b2_n     nfet {pb2 nref vss vss}   "stage-2 bias: nfet mirror of the reference"}
                {m_b2_p     pfet {pb2 pb2 vdd vdd}    "stage-2 bias: pfet diode"}
                {m_en_p     pfet {enb en vdd vdd}     "enable inverter"}
                {m_en_n     nfet {enb en vss vss}     "enable inverter"}
                {m_pd_pref  pfet {pref en vdd vdd}    "power-down: reference pfet gate to vdd"}
                {m_pd_pb2   pfet {pb2 en vdd vdd}     "power-down: stage-2 bias gate to vdd"}
                {m_pd_nref  nfet {nref enb vss vss}   "power-down: reference nfet gate to vss"}
                {m_pd_st    nfet {st enb vss vss}     "power-down: start-up sense node to vss"}
            }
        }
        lstia_ota_stage1 {
            about "complementary input pair, both tails set by the CMFB mirrors"
            ports {
                vdd "supply"
                vss "ground"
                inp "non-inverting input"
                inn "inverting input"
                o1p "stage-1 output that drives outp"
                o1n "stage-1 output that drives outn"
                pcm "pfet tail gate, from the CMFB"
                ncm "nfet tail gate, from the CMFB"
            }
            devices {
                {m_tail_p   pfet {tp pcm vdd vdd}     "pfet tail"}
                {m_in_p_p   pfet {o1p inp tp vdd}     "pfet input, inp side"}
                {m_in_p_n   pfet {o1n inn tp vdd}     "pfet input, inn side"}
                {m_in_n_p   nfet {o1p inp tn vss}     "nfet input, inp side"}
                {m_in_n_n   nfet {o1n inn tn vss}     "nfet input, inn side"}
                {m_tail_n   nfet {tn ncm vss vss}     "nfet tail"}
            }
        }
        lstia_ota_cmfb {
            about "common-mode feedback on both stage-1 tails with input common-mode feed-forward, common-mode reference, detector ladder, rail detectors that act on a latch only (both outputs near one rail)"
            ports {
                vdd  "supply"
                vss  "ground"
                en   "enable, high = on"
                enb  "enable inverted"
                cmsp "sense input, the outp side"
                cmsn "sense input, the outn side"
                inp  "input, sensed for the feed-forward"
                inn  "input, sensed for the feed-forward"
                pref "pfet bias gate"
                nref "nfet bias gate"
                ncm  "nfet tail gate, out"
                pcm  "pfet tail gate, out"
                o1p  "stage-1 output, freed by the rail detectors"
                o1n  "stage-1 output, freed by the rail detectors"
            }
            devices {
                {r_sen_p    res  {cmsp vcms vss}      "output common-mode sense"}
                {r_sen_n    res  {cmsn vcms vss}      "output common-mode sense"}
                {c_sen_p    cap  {cmsp vcms}          "output common-mode sense at high frequency, across r_sen_p"}
                {c_sen_n    cap  {cmsn vcms}          "output common-mode sense at high frequency, across r_sen_n"}
                {m_cm_tail_s pfet {cmss pref vdd vdd} "CMFB pair tail, sense side"}
                {m_cm_tail_r pfet {cmsr pref vdd vdd} "CMFB pair tail, reference side"}
                {r_cm_deg   res  {cmss cmsr vss}      "CMFB pair degeneration (common-mode loop gain)"}
                {m_cm_s     pfet {ncm vcms cmss vdd}  "CMFB pair, sense side: the output common mode"}
                {m_cm_fp    pfet {ncm inp cmss vdd}   "CMFB pair, sense side: input common-mode feed-forward, inp (stage 1 not inverting)"}
                {m_cm_fn    pfet {ncm inn cmss vdd}   "CMFB pair, sense side: input common-mode feed-forward, inn"}
                {m_cm_r     pfet {ncmr vcmref cmsr vdd} "CMFB pair, reference side"}
                {m_cm_ld_s  nfet {ncm ncm vss vss}    "nfet diode: mirror into the nfet tail"}
                {m_cm_ld_r  nfet {ncmr ncmr vss vss}  "nfet diode of the reference side"}
                {m_cm_mir   nfet {pcm ncmr vss vss}   "mirror of the reference side into the pfet diode"}
                {m_cm_pld   pfet {pcm pcm vdd vdd}    "pfet diode: mirror into the pfet tail"}
                {m_pd_pcm   pfet {pcm en vdd vdd}     "power-down: pfet tail gate to vdd"}
                {m_pd_ncmr  nfet {ncmr enb vss vss}   "power-down: reference-side diode to vss"}
                {m_rf_sp    pfet {rft enb vdd vdd}    "reference ladder: supply switch, on while enabled"}
                {r_rf_1     res  {rft vhi vss}        "reference ladder: vdd to vhi (low impedance, enabled)"}
                {r_rf_2     res  {vhi vmid vss}       "reference ladder: vhi to the middle"}
                {r_rf_3     res  {vmid vlo vss}       "reference ladder: the middle to vlo"}
                {r_rf_4     res  {vlo rfb vss}        "reference ladder: vlo to ground"}
                {m_rf_sn    nfet {rfb en vss vss}     "reference ladder: ground switch, on while enabled"}
                {r_vr_p     res  {rft vrp vss}        "common-mode reference: the pfet tail's share of the stack"}
                {m_vr_p     pfet {vcmref vcmref vrp vdd} "common-mode reference: replica of the pfet input"}
                {m_vr_n     nfet {vcmref vcmref vrn vss} "common-mode reference: replica of the nfet input"}
                {r_vr_n     res  {vrn rfb vss}        "common-mode reference: the nfet tail's share of the stack"}
                {r_dv_1     res  {vdd vpark vss}      "parking divider, always on, upper"}
                {r_dv_2     res  {vpark vss vss}      "parking divider, always on, lower"}
                {m_dl_t     pfet {tdl pref vdd vdd}   "low-rail detector: pair tail"}
                {m_dl_sp    pfet {dlm cmsp tdl vdd}   "low-rail detector: sense side, in series with m_dl_sn: takes the tail only when both outputs fall below vlo"}
                {m_dl_sn    pfet {dl cmsn dlm vdd}    "low-rail detector: sense side, the outn half"}
                {m_dl_r     pfet {vss vlo tdl vdd}    "low-rail detector: threshold side"}
                {m_dl_ld    nfet {dl dl vss vss}      "low-rail detector: diode"}
                {m_dl_p     nfet {o1p dl vss vss}     "low-rail detector: pulls o1p down"}
                {m_dl_n     nfet {o1n dl vss vss}     "low-rail detector: pulls o1n down"}
                {m_dl_c     nfet {ncmr dl vss vss}    "low-rail detector: pulls the reference-side diode down, the pfet tail off"}
                {m_dl_b     nfet {dl nref vss vss}    "low-rail detector: bleeds the pair's leakage off the diode node, so that the pulls stay off until it trips"}
                {m_dh_t     nfet {tdh nref vss vss}   "high-rail detector: pair tail"}
                {m_dh_sp    nfet {dhm cmsp tdh vss}   "high-rail detector: sense side, in series with m_dh_sn: takes the tail only when both outputs rise above vhi"}
                {m_dh_sn    nfet {dh cmsn dhm vss}    "high-rail detector: sense side, the outn half"}
                {m_dh_r     nfet {vdd vhi tdh vss}    "high-rail detector: threshold side"}
                {m_dh_ld    pfet {dh dh vdd vdd}      "high-rail detector: diode"}
                {m_dh_p     pfet {o1p dh vdd vdd}     "high-rail detector: pulls o1p up"}
                {m_dh_n     pfet {o1n dh vdd vdd}     "high-rail detector: pulls o1n up"}
                {m_dh_b     pfet {dh pref vdd vdd}    "high-rail detector: bleeds the pair's leakage off the diode node, as m_dl_b"}
                {m_pd_dl    nfet {dl enb vss vss}     "power-down: low detector off"}
                {m_pd_dh    pfet {dh en vdd vdd}      "power-down: high detector off"}
                {m_pd_park  nfet {vcms enb vpark vss} "power-down: outputs parked at the parking divider through the sense resistors"}
                {m_pd_ncm   nfet {ncm enb vss vss}    "power-down: nfet tail gate to vss"}
                {m_pd_cms   nfet {cmss enb vss vss}   "power-down: CMFB pair sources to vss (through r_cm_deg both), pair off"}
            }
        }
        lstia_ota_stage2 {
            about "one side of stage 2: nfet common source on a bias-set pfet source, Miller RZ and CZ"
            ports {
                vdd "supply"
                vss "ground"
                o1  "stage-1 output, in"
                out "output"
                pb2 "pfet bias gate"
                enb "enable inverted"
            }
            devices {
                {m_cs       nfet {out o1 vss vss}     "common source"}
                {m_src      pfet {out pb2 vdd vdd}    "current source, set by the bias"}
                {r_z        res  {o1 z vss}           "Miller zero resistor"}
                {c_z        cap  {z out}              "Miller capacitor"}
                {m_pd_o1    nfet {o1 enb vss vss}     "power-down: stage-1 output to vss, stage 2 off"}
            }
        }
    }

    # The roles in netlist order, and the kind of each.
    proc roles {} {
        variable subckts
        set out {}
        dict for {name body} $subckts {
            foreach device [dict get $body devices] {
                lassign $device role kind
                if {![dict exists $out $role]} {
                    dict set out $role $kind
                }
            }
        }
        return $out
    }
}
