// d_cosim wrapper, one vector each way because vlnggen reorders ports.
// d_cosim lists the MSB first, so the instance's node lists follow these concatenations.
//   inputs  [3:0]  = {comp_sign, rect_sign, rst_n, clk}
//   outputs [18:0] = {rect_code[5:0], rect_half, rect_cal,
//                     comp_code[5:0], comp_half, comp_cal, los, ready, cal_fault}

module noosig_cal_cosim (
    input  logic [3:0]  inputs,
    output logic [18:0] outputs
);

    logic [5:0] rect_code;
    logic [5:0] comp_code;
    logic       rect_half;
    logic       rect_cal;
    logic       comp_half;
    logic       comp_cal;
    logic       los;
    logic       ready;
    logic       cal_fault;

    noosig_cal cal (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .rect_sign (inputs[2]),
        .comp_sign (inputs[3]),
        .rect_code (rect_code),
        .rect_half (rect_half),
        .rect_cal  (rect_cal),
        .comp_code (comp_code),
        .comp_half (comp_half),
        .comp_cal  (comp_cal),
        .los       (los),
        .ready     (ready),
        .cal_fault (cal_fault)
    );

    assign outputs = {rect_code, rect_half, rect_cal,
                      comp_code, comp_half, comp_cal, los, ready, cal_fault};

endmodule
