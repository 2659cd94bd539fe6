module maycurv_trimdec(\trim[0] , pd, \sel[0] , \sel[1] );
  input \trim[0] ;
  wire \trim[0] ;
  input pd;
  wire pd;
  output \sel[0] ;
  wire \sel[0] ;
  output \sel[1] ;
  wire \sel[1] ;
  wire _0_;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(\trim[0] ),
    .Y(_0_)
  );
  sky130_fd_sc_hd__or2_1 _2_ (
    .A(_0_),
    .B(pd),
    .X(\sel[0] )
  );
  sky130_fd_sc_hd__or2_1 _3_ (
    .A(\trim[0] ),
    .B(pd),
    .X(\sel[1] )
  );
endmodule
