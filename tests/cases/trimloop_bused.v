module trimloop (az, cal, cen, clk, cmp, cq, done, en, hg, lat, lna_hg, pg, th, q, t, trim);
 output az;
 input cal;
 output cen;
 input clk;
 input cmp;
 input [3:0] cq;
 output done;
 input en;
 input hg;
 output lat;
 output lna_hg;
 input pg;
 output th;
 output [3:0] q;
 input [3:0] t;
 output [3:0] trim;

 sg13g2_inv_1 _100_ (.A(en), .Y(done));
endmodule
