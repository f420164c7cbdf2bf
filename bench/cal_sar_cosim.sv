// ----------------------------------------------------------------------
// cal_sar_cosim.sv
// Calibration logic wrapper for ngspice d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first
module cal_sar_cosim (
    input  logic [4:0] bridge_in,    // PD CMP CAL_EN RST_N CLK
    output logic [8:0] bridge_out    // CAL_RANGE CAL_DONE CODE6 .. CODE0
);

    logic [6:0] code;
    logic       done;
    logic       range;

    cal_sar logic_core (
        .CLK       (bridge_in[0]),
        .RST_N     (bridge_in[1]),
        .CAL_EN    (bridge_in[2]),
        .CMP       (bridge_in[3]),
        .PD        (bridge_in[4]),
        .CODE      (code),
        .CAL_DONE  (done),
        .CAL_RANGE (range)
    );

    assign bridge_out = {range, done, code};

endmodule
