// mishift_block: an eight-bit bus from the VDDL domain into the VDDH domain
// through the enable level shifters, with a valid strobe through the
// conventional shifter and clamp-low isolation on the VDDH side. Every row
// cell of the library with logic stands here at least once; block/route.tcl
// adds the tap and fill cells. The instances leave their supply pins out:
// route.tcl connects them to the supply ports by name.
module mishift_block (
    input  [7:0] data_l,   // VDDL domain
    input        valid_l,  // VDDL domain
    input        hold,     // VDDH domain: high clamps the shifters' outputs low
    input        iso,      // VDDH domain: high clamps the block's outputs low
    output [7:0] data_h,   // VDDH domain
    output       valid_h,  // VDDH domain
    inout        VDDH,
    inout        VDDL,
    inout        VSS
);
    wire [7:0] shifted;
    wire       valid_shifted;

    mishift_els_1 shift_0 (.A(data_l[0]), .EN(hold), .Y(shifted[0]));
    mishift_isolo_1 clamp_0 (.A(shifted[0]), .EN(iso), .Y(data_h[0]));
    mishift_els_1 shift_1 (.A(data_l[1]), .EN(hold), .Y(shifted[1]));
    mishift_isolo_1 clamp_1 (.A(shifted[1]), .EN(iso), .Y(data_h[1]));
    mishift_els_1 shift_2 (.A(data_l[2]), .EN(hold), .Y(shifted[2]));
    mishift_isolo_1 clamp_2 (.A(shifted[2]), .EN(iso), .Y(data_h[2]));
    mishift_els_1 shift_3 (.A(data_l[3]), .EN(hold), .Y(shifted[3]));
    mishift_isolo_1 clamp_3 (.A(shifted[3]), .EN(iso), .Y(data_h[3]));
    mishift_els_1 shift_4 (.A(data_l[4]), .EN(hold), .Y(shifted[4]));
    mishift_isolo_1 clamp_4 (.A(shifted[4]), .EN(iso), .Y(data_h[4]));
    mishift_els_1 shift_5 (.A(data_l[5]), .EN(hold), .Y(shifted[5]));
    mishift_isolo_1 clamp_5 (.A(shifted[5]), .EN(iso), .Y(data_h[5]));
    mishift_els_1 shift_6 (.A(data_l[6]), .EN(hold), .Y(shifted[6]));
    mishift_isolo_1 clamp_6 (.A(shifted[6]), .EN(iso), .Y(data_h[6]));
    mishift_els_1 shift_7 (.A(data_l[7]), .EN(hold), .Y(shifted[7]));
    mishift_isolo_1 clamp_7 (.A(shifted[7]), .EN(iso), .Y(data_h[7]));

    mishift_lsup_1 valid_shift (.A(valid_l), .Y(valid_shifted));
    mishift_isolo_1 valid_clamp (.A(valid_shifted), .EN(iso), .Y(valid_h));
endmodule
