module dsa_ctrl (B0, LE, RSTB, D0);
 output B0;
 input LE;
 input RSTB;
 input D0;

 wire \code[0] ;
 wire net1;

 sg13g2_dlhrq_1 \code[0]$_DLATCH_PN0_  (.D(D0),
    .GATE(LE),
    .RESET_B(RSTB),
    .Q(\code[0] ));
 sg13g2_inv_1 _1_ (.A(\code[0] ),
    .Y(net1));
 sg13g2_buf_1 output1 (.A(net1),
    .X(B0));
 sg13g2_inv_1 clkload0 (.A(LE));
endmodule
