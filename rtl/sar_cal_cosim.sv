// Co-simulation wrapper with one input and one output vector, so that the
// d_cosim port order does not depend on how vlnggen lists the ports.
module sar_cal_cosim (
    input  logic [2:0] inputs,   // lclk, rst_n, pd
    output logic [7:0] outputs   // trim[4:0], half, cal, done
);

    sar_cal calibration (
        .lclk  (inputs[2]),
        .rst_n (inputs[1]),
        .pd    (inputs[0]),
        .trim  (outputs[7:3]),
        .half  (outputs[2]),
        .cal   (outputs[1]),
        .done  (outputs[0])
    );

endmodule
