// Successive-approximation trim of the on-time delay line. Reset is asserted at
// once and released through two lclk flip-flops; the next edge sets trim[4], and
// every later edge keeps the bit under test if pd says the line is still short,
// then sets the next bit down. After trim[0] is judged, half turns on, cal drops
// and done rises, eight lclk edges (about 32 input cycles) after reset release.
module sar_cal (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal,
    output logic       done
);

    logic [1:0] release_sync;
    logic       run_n;
    logic [4:0] probe;
    logic [4:0] judged;

    // Reset release
    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n  = release_sync[1];
    assign judged = pd ? trim : (trim & ~probe);

    // Search
    always_ff @(posedge lclk or negedge run_n) begin
        if (!run_n) begin
            trim  <= 5'b00000;
            probe <= 5'b00000;
            half  <= 1'b0;
            cal   <= 1'b1;
            done  <= 1'b0;
        end else if (!done) begin
            if (probe == 5'b00000) begin
                trim  <= 5'b10000;
                probe <= 5'b10000;
            end else if (probe[0]) begin
                trim  <= judged;
                probe <= 5'b00000;
                half  <= 1'b1;
                cal   <= 1'b0;
                done  <= 1'b1;
            end else begin
                trim  <= judged | (probe >> 1);
                probe <= probe >> 1;
            end
        end
    end

endmodule
