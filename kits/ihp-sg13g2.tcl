# IHP SG13G2 facts for mirlaw. Lengths in um; the kit's models take metres,
# so every length is written with the scale suffix u.

dict create \
    name ihp-sg13g2 \
    models {
        mismatch {
            {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib} mos_tt_mismatch}
            {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib} hbt_typ_mismatch}
            {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib} res_typ_mismatch}
        }
        nominal {
            {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib} mos_tt}
            {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib} hbt_typ}
            {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib} res_typ}
        }
    } \
    spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit} \
    environment {PDK ihp-sg13g2} \
    scale u \
    supply 3.3 \
    devices {
        sg13_hv_pmos {
            kind pmos
            subckt sg13_hv_pmos
            width 5.0
            length 5.0
            currents {1n 10n 100n 1u 10u}
            areas {1 4 16}
        }
        sg13_hv_nmos {
            kind nmos
            subckt sg13_hv_nmos
            width 5.0
            length 5.0
            currents {1n 10n 100n 1u 10u}
            areas {1 4 16}
        }
        npn13G2 {
            kind npn
            subckt npn13G2
            emitter_area 0.1152
            currents {1n 8n 10n 100n 1u 10u}
            areas {1 4 16}
        }
        rppd {
            kind resistor
            subckt rppd
            width 1.0
            length 4.0
            currents {100n 1u}
            areas {1 4 16}
        }
    }
