// spine_lfsr: a bank of LFSR lanes with a pipelined datapath, the large design of the clock-spine flow
// (flow/spine/designs/lfsr).  16 lanes x (32-bit Galois LFSR + 32-bit accumulator) + a 32-bit output
// register = 1056 flops, all observable at dout (synthesis keeps every one).
// Each cycle a lane steps its LFSR and adds (lfsr XOR its accumulator rotated by the lane number) to the
// accumulator: a 32-bit adder and XORs between the flops.  `load` seeds every lane from din (lane i takes
// din rotated by i, so lanes differ); dout registers the XOR of all accumulators.
module spine_lfsr (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        load,
    input  wire [31:0] din,
    output reg  [31:0] dout
);
    localparam LANES = 16;
    localparam [31:0] TAPS = 32'h80200003;   // x^32 + x^22 + x^2 + x + 1 (maximal length)

    reg  [31:0] lfsr [0:LANES-1];
    reg  [31:0] acc  [0:LANES-1];

    genvar i;
    generate
        for (i = 0; i < LANES; i = i + 1) begin : lane
            wire [31:0] seed = (din << i) | (din >> (32 - i));
            wire [31:0] rot  = (acc[i] << (i + 1)) | (acc[i] >> (31 - i));
            wire [31:0] next = lfsr[i][0] ? ((lfsr[i] >> 1) ^ TAPS) : (lfsr[i] >> 1);
            always @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    lfsr[i] <= 32'h1 << i;
                    acc[i]  <= 32'h0;
                end else if (load) begin
                    lfsr[i] <= seed | 32'h1;
                    acc[i]  <= ~seed;
                end else begin
                    lfsr[i] <= next;
                    acc[i]  <= acc[i] + (lfsr[i] ^ rot);
                end
            end
        end
    endgenerate

    integer k;
    reg [31:0] x;
    always @(*) begin
        x = 32'h0;
        for (k = 0; k < LANES; k = k + 1) x = x ^ acc[k];
    end
    always @(posedge clk or negedge rst_n)
        if (!rst_n) dout <= 32'h0;
        else dout <= x;
endmodule
