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
        lock signoff/banba_sky130.limits.toml
        signoff_config signoff/banba_sky130.toml
        block_netlist build/sky130/banba.spice
        corner_models {.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_{fet}.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_{res}.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_{cap}.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/{fet}.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/{fet}/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/{rescap}.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/{rescap}__lin.spice
}
        corners {
            tt {models nominal temp 27 vdd 3.3}
            ss_cold {models ss temp -40 vdd 2.0}
        }
        pfet pfet_g5v0d10v5
        nfet nfet_g5v0d10v5
        bipolar pnp_05v5
        resistor res_xhigh_po
        capacitor {subckt sky130_fd_pr__cap_mim_m3_1 stacked sky130_fd_pr__cap_mim_m3_2 density 2.0 side_max 30 footprint_density 2.8}
        cox 2.94
        segment 20.0
        segments {1 2 3 4}
        mirror_width_min 5.0
        mirror_width_max 160.0
        finger_width_max 20.0
        mirror_row_max 220.0
        pfet_width_min 0.42
        resistor_width_min 0.35
        resistor_widths {0.35 0.69 1.41 2.85 5.73}
        resistor_dw 0.056
        linear_resistor {subckt sky130_fd_pr__res_high_po width_min 0.35 dw 0.0}
        pair_length 20.0
        load_length 20.0
        load_width_max 20.0
        tail_headroom 0.15
        tail_ratio 0.25
        tail_ratios {0.25 0.2 0.15 0.1 0.05}
        mpd_current 2.0e-6
        mn5_widths {4 6 8 10 12 15 20 25 30 40 50 67.3}
        load_widening 6
        ugf_min 8000
        tc_max 25
        startup_release {time 30e-6 error 0.3}
        rs5_drop 0.02
        load_segments {1 2 4 6}
        phase_margin 50
        densities {mos 3.25 bipolar 1.263 resistor 1.5 capacitor 1.0 routing 0.15}
        density_cells {mos mirror bipolar bjt_array}
        headroom_margin 0.15
        drop_min 0.05
        drop_max 0.2
        release 0.75
        nodeset {g vdd-1.6 x 0.93 y 0.935 a 0.707 b 0.707 at 0.608 bt 0.608 e2 0.657 t 1.63 s5 0.017 tb vdd-1.0 nb 0.778 sn 1.4 sd 0 su1 vdd-0.8 su2 vdd-0.4 sh 1.4}
        nodeset_slopes {a -0.00197 b -0.00197 at -0.00168 bt -0.00168 e2 -0.00213 t -0.0036 y -0.0011 x -0.0011 nb -0.0016 tb 0.0019 sh -0.0012 sn -0.0004}
        attribute_suffix sky130
        bipolar_pitch 7.10
        fixed {
            tail {width 100 length 4}
            tail_bias {width 20 length 4}
            bias_sink {width 4 length 4}
            mn5 {width 67.3 length 4}
            mpd {width 0.56 length 2}
            sense_switch {width 2 length 1}
            pull_down {width 1 length 1}
            pull_up {width 0.42 length 20}
            hysteresis_switch {width 2 length 1}
            x_charge {width 2 length 1}
        }
    }
