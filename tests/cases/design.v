module design (a, b, c, d, e, y, z);
    input a, b, c, d, e;
    output y, z;
    wire p = ~(a & b & c);
    wire q = ~(p & d & e);
    assign y = ~q;
    assign z = ~(q & c & ~e);
endmodule
