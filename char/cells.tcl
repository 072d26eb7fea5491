# the cells that the characteriser writes into Liberty, with the supply of
# each signal pin and the power-intent attributes of the cell
#
# function: of the output, in Liberty's operators, which Tcl's expr also reads
# pins: each signal pin and the supply its level follows
# shifter: input and output voltage ranges of a level shifter, in V
# enable: the pin that clamps the output of an isolation cell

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
    }
}
