// ------------------------------------------------------------------
// jialna_cal_cosim.sv  Vector wrapper of jialna_cal for d_cosim
// ------------------------------------------------------------------
`timescale 1ns/1ps

module jialna_cal_cosim (
    input  logic [3:0] din,
    output logic [10:0] dout
);

    logic [4:0] code;
    logic       rep_en;
    logic       track;
    logic       sample;
    logic       test;
    logic       strobe;
    logic       done;

    jialna_cal calibration (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .en     (din[2]),
        .cmp    (din[3]),
        .code   (code),
        .rep_en (rep_en),
        .track  (track),
        .sample (sample),
        .test   (test),
        .strobe (strobe),
        .done   (done)
    );

    assign dout = {done, rep_en, track, strobe, test, sample, code};

endmodule
