// ifpac_12t: behavioural Verilog models of the 64 cells of the SKY130 12-track library ifpac_12t
// (row 4.08 um, site ifpac_12t 0.46 um).  Hand-written; the schematics are cells/<cell>.spice.  The hvt
// variants (inv, buf, clkinv, clkbuf + h) have the logic of their standard-Vt cells.
//
// Convention (the same for every cell, as the kit's sky130_fd_sc_hd behavioural models and the
// OpenLane/OpenROAD power-aware flow expect): signal ports always; the power ports VPWR VGND VPB VNB are
// ports only when USE_POWER_PINS is defined, otherwise they are declared as supply nets inside the module.
// The models do not check the supplies.  tap / fill / decap carry no logic and are (* blackbox *) modules;
// so is the antenna diode (one input, no logic: a junction from DIODE to VNB).
//
// Checked with:  iverilog -g2012 [-DUSE_POWER_PINS] ...  and  yosys -p 'read_verilog [-DUSE_POWER_PINS] ...'
`timescale 1ns / 1ps
`default_nettype none

// inverter, drive 1: Y = !A
`celldefine
module ifpac_12t__inv_1 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, drive 2: Y = !A
`celldefine
module ifpac_12t__inv_2 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, drive 4: Y = !A
`celldefine
module ifpac_12t__inv_4 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, drive 8: Y = !A
`celldefine
module ifpac_12t__inv_8 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, drive 12: Y = !A
`celldefine
module ifpac_12t__inv_12 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, drive 16: Y = !A
`celldefine
module ifpac_12t__inv_16 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// buffer, drive 1: X = A
`celldefine
module ifpac_12t__buf_1 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, drive 2: X = A
`celldefine
module ifpac_12t__buf_2 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, drive 4: X = A
`celldefine
module ifpac_12t__buf_4 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, drive 8: X = A
`celldefine
module ifpac_12t__buf_8 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, drive 12: X = A
`celldefine
module ifpac_12t__buf_12 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, drive 16: X = A
`celldefine
module ifpac_12t__buf_16 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock inverter, drive 2: Y = !A
`celldefine
module ifpac_12t__clkinv_2 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock inverter, drive 4: Y = !A
`celldefine
module ifpac_12t__clkinv_4 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock inverter, drive 8: Y = !A
`celldefine
module ifpac_12t__clkinv_8 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock inverter, drive 16: Y = !A
`celldefine
module ifpac_12t__clkinv_16 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock buffer, drive 2: X = A
`celldefine
module ifpac_12t__clkbuf_2 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, drive 4: X = A
`celldefine
module ifpac_12t__clkbuf_4 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, drive 8: X = A
`celldefine
module ifpac_12t__clkbuf_8 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, drive 16: X = A
`celldefine
module ifpac_12t__clkbuf_16 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, drive 20: X = A
`celldefine
module ifpac_12t__clkbuf_20 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, drive 24: X = A
`celldefine
module ifpac_12t__clkbuf_24 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// inverter, hvt pull-ups, drive 1: Y = !A
`celldefine
module ifpac_12t__invh_1 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, hvt pull-ups, drive 2: Y = !A
`celldefine
module ifpac_12t__invh_2 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, hvt pull-ups, drive 4: Y = !A
`celldefine
module ifpac_12t__invh_4 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, hvt pull-ups, drive 8: Y = !A
`celldefine
module ifpac_12t__invh_8 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, hvt pull-ups, drive 12: Y = !A
`celldefine
module ifpac_12t__invh_12 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// inverter, hvt pull-ups, drive 16: Y = !A
`celldefine
module ifpac_12t__invh_16 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// buffer, hvt pull-ups, drive 1: X = A
`celldefine
module ifpac_12t__bufh_1 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, hvt pull-ups, drive 2: X = A
`celldefine
module ifpac_12t__bufh_2 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, hvt pull-ups, drive 4: X = A
`celldefine
module ifpac_12t__bufh_4 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, hvt pull-ups, drive 8: X = A
`celldefine
module ifpac_12t__bufh_8 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, hvt pull-ups, drive 12: X = A
`celldefine
module ifpac_12t__bufh_12 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// buffer, hvt pull-ups, drive 16: X = A
`celldefine
module ifpac_12t__bufh_16 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock inverter, hvt pull-ups, drive 2: Y = !A
`celldefine
module ifpac_12t__clkinvh_2 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock inverter, hvt pull-ups, drive 4: Y = !A
`celldefine
module ifpac_12t__clkinvh_4 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock inverter, hvt pull-ups, drive 8: Y = !A
`celldefine
module ifpac_12t__clkinvh_8 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock inverter, hvt pull-ups, drive 16: Y = !A
`celldefine
module ifpac_12t__clkinvh_16 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
endmodule
`endcelldefine

// clock buffer, hvt pull-ups, drive 2: X = A
`celldefine
module ifpac_12t__clkbufh_2 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, hvt pull-ups, drive 4: X = A
`celldefine
module ifpac_12t__clkbufh_4 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, hvt pull-ups, drive 8: X = A
`celldefine
module ifpac_12t__clkbufh_8 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, hvt pull-ups, drive 16: X = A
`celldefine
module ifpac_12t__clkbufh_16 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, hvt pull-ups, drive 20: X = A
`celldefine
module ifpac_12t__clkbufh_20 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// clock buffer, hvt pull-ups, drive 24: X = A
`celldefine
module ifpac_12t__clkbufh_24 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine

// 2-input NAND, drive 1: Y = !(A & B)
`celldefine
module ifpac_12t__nand2_1 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A & B);
endmodule
`endcelldefine

// 2-input NAND, drive 2: Y = !(A & B)
`celldefine
module ifpac_12t__nand2_2 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A & B);
endmodule
`endcelldefine

// 2-input NAND, drive 4: Y = !(A & B)
`celldefine
module ifpac_12t__nand2_4 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A & B);
endmodule
`endcelldefine

// 2-input NOR, drive 1: Y = !(A | B)
`celldefine
module ifpac_12t__nor2_1 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A | B);
endmodule
`endcelldefine

// 2-input NOR, drive 2: Y = !(A | B)
`celldefine
module ifpac_12t__nor2_2 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A | B);
endmodule
`endcelldefine

// 2-input NOR, drive 4: Y = !(A | B)
`celldefine
module ifpac_12t__nor2_4 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A | B);
endmodule
`endcelldefine

// 2-input AND, drive 2: X = A & B
`celldefine
module ifpac_12t__and2_2 (
    input  wire A,
    input  wire B,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A & B;
endmodule
`endcelldefine

// 2-input AND, drive 4: X = A & B
`celldefine
module ifpac_12t__and2_4 (
    input  wire A,
    input  wire B,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A & B;
endmodule
`endcelldefine

// clock multiplexer, drive 2: X = S ? A1 : A0
`celldefine
module ifpac_12t__clkmux2_2 (
    input  wire A0,
    input  wire A1,
    input  wire S,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = (A0 & ~S) | (A1 & S);
endmodule
`endcelldefine

// clock multiplexer, drive 4: X = S ? A1 : A0
`celldefine
module ifpac_12t__clkmux2_4 (
    input  wire A0,
    input  wire A1,
    input  wire S,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = (A0 & ~S) | (A1 & S);
endmodule
`endcelldefine

// tie high: HI = 1
`celldefine
module ifpac_12t__tiehi_1 (
    output wire HI
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign HI = 1'b1;
endmodule
`endcelldefine

// tie low: LO = 0
`celldefine
module ifpac_12t__tielo_1 (
    output wire LO
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign LO = 1'b0;
endmodule
`endcelldefine

// well tap, 1 site (blackbox: no logic; power ports only with USE_POWER_PINS)
(* blackbox *)
module ifpac_12t__tap_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

// filler, 1 site(s) (blackbox: no logic; power ports only with USE_POWER_PINS)
(* blackbox *)
module ifpac_12t__fill_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

// filler, 2 site(s) (blackbox: no logic; power ports only with USE_POWER_PINS)
(* blackbox *)
module ifpac_12t__fill_2 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

// filler, 4 site(s) (blackbox: no logic; power ports only with USE_POWER_PINS)
(* blackbox *)
module ifpac_12t__fill_4 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

// filler, 8 site(s) (blackbox: no logic; power ports only with USE_POWER_PINS)
(* blackbox *)
module ifpac_12t__fill_8 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

// decoupling capacitor, 4 sites (blackbox: no logic; power ports only with USE_POWER_PINS)
(* blackbox *)
module ifpac_12t__decap_4 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

// decoupling capacitor, 8 sites (blackbox: no logic; power ports only with USE_POWER_PINS)
(* blackbox *)
module ifpac_12t__decap_8 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

// antenna diode, 2 sites: a reverse-biased junction from DIODE to VNB; no logic (blackbox)
(* blackbox *)
module ifpac_12t__diode_2 (
    input wire DIODE
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

`default_nettype wire
