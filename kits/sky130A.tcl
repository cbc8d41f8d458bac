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
    }
