// sta_chain: a small netlist of ifpac_12t cells for the Liberty checks (tests/flow/test_liberty.py,
// test_corners.py).
// in -> buf_1 -> inv_2 -> clkbuf_4 -> clkinv_4 -> buf_8 (fanout 4) -> nand2_2 (A; B from n1) -> nor2_1 (A; B from
// n2) -> and2_2 (B; A from n1) -> clkmux2_2 (S: both senses; A0 from n1, A1 from n5) -> inv_16 -> out; the other
// logic cells on every input off the path; tie cells to ports; one of each physical cell.
module sta_chain (in, out, out2, hi, lo);
    input in;
    output out, out2, hi, lo;
    wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
    ifpac_12t__buf_1    u1 (.A(in), .X(n1));
    ifpac_12t__inv_2    u2 (.A(n1), .Y(n2));
    ifpac_12t__clkbuf_4 u3 (.A(n2), .X(n3));
    ifpac_12t__clkinv_4 u4 (.A(n3), .Y(n4));
    ifpac_12t__buf_8    u5 (.A(n4), .X(n5));
    ifpac_12t__nand2_2  g1 (.A(n5), .B(n1), .Y(n6));
    ifpac_12t__nor2_1   g2 (.A(n6), .B(n2), .Y(n7));
    ifpac_12t__and2_2   g3 (.A(n1), .B(n7), .X(n8));
    ifpac_12t__clkmux2_2 m1 (.A0(n1), .A1(n5), .S(n8), .X(n9));
    ifpac_12t__inv_16   u6 (.A(n9), .Y(out));
    ifpac_12t__inv_1    u7 (.A(n5), .Y(out2));
    ifpac_12t__clkinv_2 u8 (.A(n5), .Y());
    ifpac_12t__nand2_1  g4 (.A(n5), .B(n6), .Y());
    ifpac_12t__nand2_4  g5 (.A(n6), .B(n5), .Y());
    ifpac_12t__nor2_2   g6 (.A(n7), .B(n6), .Y());
    ifpac_12t__nor2_4   g7 (.A(n5), .B(n7), .Y());
    ifpac_12t__and2_4   g8 (.A(n7), .B(n8), .X());
    ifpac_12t__clkmux2_4 m2 (.A0(n7), .A1(n8), .S(n6), .X());
    ifpac_12t__tiehi_1  t1 (.HI(hi));
    ifpac_12t__tielo_1  t2 (.LO(lo));
    ifpac_12t__tap_1    p1 ();
    ifpac_12t__fill_1   p2 ();
    ifpac_12t__decap_4  p3 ();
endmodule
