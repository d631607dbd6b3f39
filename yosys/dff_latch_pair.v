// Edge-triggered registers as master and slave latches of the written library.
module \$_DFF_P_ (input D, input C, output Q);
    wire master;
    \$_DLATCH_N_ master_latch (.D(D), .E(C), .Q(master));
    \$_DLATCH_P_ slave_latch (.D(master), .E(C), .Q(Q));
endmodule

module \$_DFF_N_ (input D, input C, output Q);
    wire master;
    \$_DLATCH_P_ master_latch (.D(D), .E(C), .Q(master));
    \$_DLATCH_N_ slave_latch (.D(master), .E(C), .Q(Q));
endmodule
