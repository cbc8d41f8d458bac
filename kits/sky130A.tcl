# SKY130 facts for mirlaw. Lengths in um, the unit of the kit's models.

dict create \
    name sky130A \
    models {
        mismatch {
            {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} tt_mm}
        }
        nominal {
            {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} tt}
        }
        ss {
            {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} ss}
        }
    } \
    spiceinit {$PDK_ROOT/sky130A/libs.tech/combined/spinit} \
    environment {} \
    scale "" \
    supply 3.3 \
    devices {
        pfet_g5v0d10v5 {
            kind pmos
            subckt sky130_fd_pr__pfet_g5v0d10v5
            width 5.0
            length 5.0
            lmax 20.2
            currents {1n 10n 100n 1u 10u}
            areas {1 4 16}
        }
        nfet_g5v0d10v5 {
            kind nmos
            subckt sky130_fd_pr__nfet_g5v0d10v5
            width 5.0
            length 5.0
            lmax 20.2
            currents {1n 10n 100n 1u 10u}
            areas {1 4 16}
        }
        pnp_05v5 {
            kind pnp
            subckt sky130_fd_pr__pnp_05v5_W3p40L3p40
            emitter_area 11.56
            currents {1n 10n 100n 1u 10u}
            areas {1 4 16}
        }
        res_xhigh_po {
            kind resistor
            subckt sky130_fd_pr__res_xhigh_po
            width 1.0
            length 4.0
            currents {100n 1u}
            areas {1 4 16}
        }
    } \
    block {
        corners {
            tt {models nominal temp 27 vdd 3.3}
            ss_cold {models ss temp -40 vdd 2.0}
        }
        pfet pfet_g5v0d10v5
        nfet nfet_g5v0d10v5
        bipolar pnp_05v5
        resistor res_xhigh_po
        capacitor {subckt sky130_fd_pr__cap_mim_m3_1 density 2.0}
        cox 2.94
        segment 20.0
        segments {1 2 3 4}
        mirror_width_min 5.0
        pfet_width_min 0.42
        resistor_width_min 0.35
        resistor_dw 0.056
        linear_resistor {subckt sky130_fd_pr__res_high_po width_min 0.35 dw 0.0}
        pair_length 20.0
        load_length 20.0
        load_width_max 20.0
        tail_headroom 0.15
        tail_ratio 0.25
        headroom_margin 0.15
        drop_min 0.05
        drop_max 0.2
        release 0.75
        nodeset {g vdd-1.5 x 0.9 y 0.75 a 0.6 b 0.6 at 0.53 bt 0.53 e2 0.54 t 1.6 s5 0.15 tb vdd-0.9 nb 0.75 sn 1.1 sd 0}
        cx_max 12
        attribute_suffix sky130
        bipolar_pitch 7.10
        fixed {
            tail {width 100 length 4}
            tail_bias {width 20 length 4}
            bias_sink {width 4 length 4}
            mn5 {length 4}
            sense_switch {width 2 length 1}
            pull_down {width 1 length 1}
            pull_up {width 0.42 length 20}
            hysteresis_switch {width 2 length 1}
            x_charge {width 2 length 1}
        }
    }
