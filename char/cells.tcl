# the cells that the characteriser writes into Liberty, the supply that each
# signal pin follows and the level-shifter and isolation attributes
# The function uses Liberty's operators, which Tcl's expr also reads. shifter
# gives the type and the input and output voltage ranges in V; filler marks
# a fill cell.

namespace eval char {
    variable cells {
        mishift_lsup_1 {
            pins {A VDDL Y VDDH}
            output Y
            function "A"
            shifter {LH {1.08 1.32} {3.0 3.6}}
        }
        mishift_els_1 {
            pins {A VDDL EN VDDH Y VDDH}
            output Y
            function "A&!EN"
            shifter {LH {1.08 1.32} {3.0 3.6}}
            enable EN
        }
        mishift_isolo_1 {
            pins {A VDDH EN VDDH Y VDDH}
            output Y
            function "A&!EN"
            enable EN
        }
        mishift_tap_1 {
            pins {}
        }
        mishift_fill_1 {
            pins {}
            filler yes
        }
        mishift_fill_2 {
            pins {}
            filler yes
        }
        mishift_fill_4 {
            pins {}
            filler yes
        }
    }
}
