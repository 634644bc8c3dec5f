// Calibration controller for d_cosim

module junctionref_cal_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

    // inputs = {cmp, core_ok, supply_ok, clk}, outputs = {done, strobe, short, hold, trim[5:0]}
    junctionref_cal cal (
        .clk       (inputs[0]),
        .supply_ok (inputs[1]),
        .core_ok   (inputs[2]),
        .cmp       (inputs[3]),
        .trim      (outputs[5:0]),
        .hold      (outputs[6]),
        .short     (outputs[7]),
        .strobe    (outputs[8]),
        .done      (outputs[9])
    );

endmodule
