# SKY130 facts for the cell procedures, in um

set mirlaw::kit [dict create \
    grid 0.005 \
    cut 0.17 \
    ring_width 0.6 \
    ring_gap 1.0 \
    well_margin 0.6 \
    track_width 0.5 \
    via_size 0.3 \
    via2_size 0.4 \
    p_diff psubdiff \
    p_cont psubdiffcont \
    n_diff mvnsubdiff \
    n_cont mvnsubdiffcont \
    pnp_device sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 \
    pnp_size 6.70 \
    pnp_pitch 7.10 \
    pnp_emitter {1.825 1.825 4.875 4.875} \
    pnp_base_strip {1.04 1.21} \
    pnp_collector_strip {0.29 0.46} \
    pnp_hole 0.30 \
    pfet_device sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    pfet_strip 0.29 \
    pfet_shift -0.18 \
    pfet_strap {0.205 0.435} \
    strap_inset 0.02 \
    strip_metal 0.23 \
]

# SIZES
# Written by mirlaw size; mirror_width is the width of one finger.
source [file join [file dirname [info script]] sky130A_sizes.tcl]

set mirlaw::netlist_devices [dict create \
    pnp sky130_fd_pr__pnp_05v5_W3p40L3p40 \
    pfet sky130_fd_pr__pfet_g5v0d10v5 \
    nfet sky130_fd_pr__nfet_g5v0d10v5 \
    capacitor sky130_fd_pr__cap_mim_m3_1 \
    capacitor_stacked sky130_fd_pr__cap_mim_m3_2 \
]
