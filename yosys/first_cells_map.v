module \$_NAND_ (A, B, Y);
    input A, B;
    output Y;
    sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

module \$_NOT_ (A, Y);
    input A;
    output Y;
    sky130_fd_sc_hd__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
