`timescale 1ps/1ps
// Bench stand-in for a CDR clocked by OUT. Once done is high it steps CODE through the list
// in code_stepper.hex of the run folder, holding each code for the number of OUT cycles that
// the file's first entry gives. The file is read from the working folder because ngspice
// parses the plusargs of a d_cosim model line as expressions.
module code_stepper (
    input  wire [1:0] in,
    output reg  [6:0] out
);
    localparam integer Depth = 1024;
    localparam integer ClockToOutput = 50;

    wire clock = in[0];
    wire done = in[1];

    reg [7:0] codes [0:Depth-1];
    integer hold;
    integer index;
    integer count;
    integer i;

    initial begin
        for (i = 0; i < Depth; i = i + 1)
            codes[i] = 8'hff;
        $readmemh("code_stepper.hex", codes);
        hold = codes[0];
        if (hold < 1 || hold > 127 || codes[1] > 8'd127)
            $fatal(1, "code_stepper: code_stepper.hex needs a hold count and at least one code");
        index = 1;
        count = 0;
        out = codes[1][6:0];
    end

    always @(posedge clock) begin
        if (done) begin
            count = count + 1;
            if (count >= hold && index + 1 < Depth && codes[index + 1] <= 8'd127) begin
                index = index + 1;
                count = 0;
                out <= #ClockToOutput codes[index][6:0];
            end
        end
    end
endmodule
