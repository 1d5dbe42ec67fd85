// Small-signal model of one switch arm about its bias point. On, the channel
// is a resistance; off, it is a capacitance. The junctions and the gate's
// body capacitance meet at the inner body node, which reaches the body pin
// through the kit's body resistance.

`include "disciplines.vams"

module switch_arm(d, g, s, b);
  inout d, g, s, b;
  electrical d, g, s, b;
  electrical p;

  // channel
  parameter real r_ch = 1e9 from (0:inf);
  parameter real c_ch = 0;

  // gate to channel ends
  parameter real c_gd = 0;
  parameter real c_gs = 0;

  // inner body node
  parameter real c_db = 0;
  parameter real c_sb = 0;
  parameter real c_gb = 0;
  parameter real r_body = 1 from (0:inf);

  analog begin
    I(d, s) <+ V(d, s) / r_ch + c_ch * ddt(V(d, s));

    I(g, d) <+ c_gd * ddt(V(g, d));
    I(g, s) <+ c_gs * ddt(V(g, s));

    I(d, p) <+ c_db * ddt(V(d, p));
    I(s, p) <+ c_sb * ddt(V(s, p));
    I(g, p) <+ c_gb * ddt(V(g, p));
    I(p, b) <+ V(p, b) / r_body;
  end
endmodule
