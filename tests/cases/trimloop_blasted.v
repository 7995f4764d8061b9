module trimloop(VDD, VSS, clk, en, pg, cal, \t[0] , \t[1] , \t[2] , \t[3] , \cq[0] , \cq[1] , \cq[2] , \cq[3] , hg, cmp, \trim[0] , \trim[1] , \trim[2] , \trim[3] , th, az, lat, cen, done, \q[0] , \q[1] , \q[2] , \q[3] , lna_hg);
  inout VDD;
  inout VSS;
  input clk;
  input en;
  input pg;
  input cal;
  input \t[0] ;
  input \t[1] ;
  input \t[2] ;
  input \t[3] ;
  input \cq[0] ;
  input \cq[1] ;
  input \cq[2] ;
  input \cq[3] ;
  input hg;
  input cmp;
  output \trim[0] ;
  output \trim[1] ;
  output \trim[2] ;
  output \trim[3] ;
  output th;
  output az;
  output lat;
  output cen;
  output done;
  output \q[0] ;
  output \q[1] ;
  output \q[2] ;
  output \q[3] ;
  output lna_hg;
  wire _000_;
  (* keep *)
  sg13g2_inv_1 _100_ (
    .VDD(VDD),
    .A(en),
    .VSS(VSS),
    .Y(_000_)
  );
  // tap and filler cells connect nothing but the supplies
  sg13g2_tapcell TAP_0 (.VDD(VDD), .VSS(VSS));
  sg13g2_fill_2 FILLER_0_0 ();
  sg13g2_buf_1 \state[0]$_buf_  (.A(_000_), .X(done));
endmodule
