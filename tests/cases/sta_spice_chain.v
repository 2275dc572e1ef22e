// sta_spice_chain: a chain of ifpac_12t drivers timed by OpenSTA on a corner's Liberty and simulated by ngspice on
// the cells' extracted netlists (tests/flow/test_corners.py, sta_vs_spice): the two arrival times must agree, so
// a Liberty number in another unit than its file states, or a table that is not the layout's, shows in seconds.
// in -> buf_1 -> inv_2 -> clkbuf_4 -> clkinv_4 -> buf_8 -> inv_16 -> out; no wire parasitics on either side.
module sta_spice_chain (in, out);
    input in;
    output out;
    wire n1, n2, n3, n4, n5;
    ifpac_12t__buf_1    u1 (.A(in), .X(n1));
    ifpac_12t__inv_2    u2 (.A(n1), .Y(n2));
    ifpac_12t__clkbuf_4 u3 (.A(n2), .X(n3));
    ifpac_12t__clkinv_4 u4 (.A(n3), .Y(n4));
    ifpac_12t__buf_8    u5 (.A(n4), .X(n5));
    ifpac_12t__inv_16   u6 (.A(n5), .Y(out));
endmodule
