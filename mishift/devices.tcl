namespace eval devices {
    variable supplies {VDDH VDDL VSS}
    variable models {
        sg13_lv_nmos {n lv}
        sg13_lv_pmos {p lv}
        sg13_hv_nmos {n hv}
        sg13_hv_pmos {p hv}
    }
    variable kinds {
        n,lv {rail VSS  diffusion ndiff   contact ndc   shortest Gat_a1}
        p,lv {rail VDDL diffusion pdiff   contact pdc   shortest Gat_a2}
        n,hv {rail VSS  diffusion hvndiff contact hvndc shortest Gat_a3}
        p,hv {rail VDDH diffusion hvpdiff contact hvpdc shortest Gat_a4}
    }
}

proc devices::known {model} {
    variable models
    return [dict exists $models $model]
}

proc devices::of_model {model} {
    variable models
    return [dict get $models $model]
}

proc devices::get {kind flavour key} {
    variable kinds
    return [dict get $kinds $kind,$flavour $key]
}

proc devices::rail {kind flavour} {
    return [get $kind $flavour rail]
}
