// ----------------------------------------------------------------------
// cal_sar_dual_cosim.sv
// Two-channel calibration logic wrapper for ngspice d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first
module cal_sar_dual_cosim (
    input  logic [7:0]  bridge_in,   // PD_B PD_A CMP_B CMP_A CAL_EN_B CAL_EN_A RST_N CLK
    output logic [17:0] bridge_out   // CAL_RANGE_B CAL_DONE_B CODE_B6 .. CODE_B0
                                     // CAL_RANGE_A CAL_DONE_A CODE_A6 .. CODE_A0
);

    logic [13:0] code;
    logic [1:0]  done;
    logic [1:0]  range;

    cal_sar #(.CHANNELS(2)) logic_core (
        .CLK       (bridge_in[0]),
        .RST_N     (bridge_in[1]),
        .CAL_EN    (bridge_in[3:2]),
        .CMP       (bridge_in[5:4]),
        .PD        (bridge_in[7:6]),
        .CODE      (code),
        .CAL_DONE  (done),
        .CAL_RANGE (range)
    );

    assign bridge_out = {range[1], done[1], code[13:7], range[0], done[0], code[6:0]};

endmodule
