# Design targets of the Banba reference, per kit. Read as data by
# mirlaw::read_spec: each kit's name and its entry of keys and values.

sky130A {
    vref 0.6
    branch_current 0.8u
    ratio 8
    sigma_pct 0.7
    area_limit 50000
    supply {2.0 3.6}
    temperatures {-40 125}
}

ihp-sg13g2 {
    vref 0.6
    branch_current 1u
    ratio 8
    sigma_pct 0.75
    area_limit 50000
    supply {2.0 3.6}
    temperatures {-40 125}
}
