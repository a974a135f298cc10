// Five-stage Dickson pump of quasi-diodes, averaged over the RF cycle
`include "disciplines.vams"
`include "constants.vams"

`define POINTS 24

// The ladder nodes are ports, so that a bench can read them and start from them
module rectifier(peak, out, vss, p1, n1, p2, n2, p3, n3, p4, n4, p5);
inout peak, out, vss, p1, n1, p2, n2, p3, n3, p4, n4, p5;
electrical peak, out, vss, p1, n1, p2, n2, p3, n3, p4, n4, p5;

// Channel law of a quasi-diode, I = Is (F((v/m + c)/Vt) - F(c/Vt)),
// F(x) = ln^2(1 + exp(x/2)) (EKV interpolation of weak and strong inversion).
// Well on the cathode (first diodes), anode junction included
parameter real lis_cathode = -10.0;
parameter real c_cathode = -0.3;
parameter real m_cathode = 1.0 from (0:inf);
// Well on a lower ladder node (second diodes), quadratic in the cathode-to-well bias
parameter real lis_well0 = -10.0;
parameter real lis_well1 = 0.0;
parameter real lis_well2 = 0.0;
parameter real c_well0 = -0.3;
parameter real c_well1 = 0.0;
parameter real c_well2 = 0.0;
parameter real m_well0 = 1.0 from (0:inf);
parameter real m_well1 = 0.0;
parameter real m_well2 = 0.0;

// p+ to n-well junction, diffusion and recombination terms (Sah-Noyce-Shockley)
parameter real js_diffusion = 1e-18 from [0:inf);
parameter real js_recombination = 1e-12 from [0:inf);

// Share of the RF peak across each diode, bottom up: Cc / (Cc + Cpar) at
// the P node, less what the diode capacitance couples into its static node
parameter real alpha1 = 0.9 from (0:1];
parameter real alpha2 = 0.9 from (0:1];
parameter real alpha3 = 0.9 from (0:1];
parameter real alpha4 = 0.9 from (0:1];
parameter real alpha5 = 0.9 from (0:1];
parameter real alpha6 = 0.9 from (0:1];
parameter real alpha7 = 0.9 from (0:1];
parameter real alpha8 = 0.9 from (0:1];
parameter real alpha9 = 0.9 from (0:1];
parameter real alpha10 = 0.9 from (0:1];

// Capacitance of each ladder node to VSS
parameter real cp = 30e-12 from (0:inf);
parameter real chold = 22e-12 from (0:inf);

real vt, vb;

// exponential continued as a straight line above e^60 to keep Newton finite
analog function real safe_exp;
  input x;
  real x;
  begin
    safe_exp = (x < 60) ? exp(x) : exp(60) * (1 + x - 60);
  end
endfunction

analog function real ekv;
  input x;
  real x;
  begin
    ekv = (x > 60) ? pow(0.5 * x, 2) : pow(ln(1 + exp(0.5 * x)), 2);
  end
endfunction

// channel current at anode-to-cathode voltage v
analog function real channel;
  input v, lis, c, m, vt;
  real v, lis, c, m, vt;
  begin
    channel = exp(lis) * (ekv((v / m + c) / vt) - ekv(c / vt));
  end
endfunction

analog function real junction;
  input x, js1, js2, vt;
  real x, js1, js2, vt;
  begin
    junction = js1 * (safe_exp(x / vt) - 1) + js2 * (safe_exp(0.5 * x / vt) - 1);
  end
endfunction

// Mean of a current over one RF cycle, v = vdc + a cos(theta), trapezoid rule
// over half a cycle (the cosine is even). kind 0: well on the cathode,
// 1: well vb below the cathode (channel only), 2: that diode's anode
// junction to its well.
analog function real mean_current;
  input kind, vdc, a, vb, lis_c, c_c, m_c, lis_w, c_w, m_w, js1, js2, vt;
  real kind, vdc, a, vb, lis_c, c_c, m_c, lis_w, c_w, m_w, js1, js2, vt;
  integer k;
  real v, weight, sum, current;
  begin
    sum = 0;
    for (k = 0; k <= `POINTS; k = k + 1) begin
      v = vdc + a * cos(`M_PI * k / `POINTS);
      weight = (k == 0 || k == `POINTS) ? 0.5 : 1.0;
      if (kind == 0)
        current = channel(v, lis_c, c_c, m_c, vt) + junction(v, js1, js2, vt);
      else if (kind == 1)
        current = channel(v, lis_w, c_w, m_w, vt);
      else
        current = junction(v + vb, js1, js2, vt);
      sum = sum + weight * current;
    end
    mean_current = sum / `POINTS;
  end
endfunction

`define LAW lis_cathode, c_cathode, m_cathode
`define WELL_LAW(bias) lis_well0 + lis_well1 * (bias) + lis_well2 * (bias) * (bias), \
  c_well0 + c_well1 * (bias) + c_well2 * (bias) * (bias), \
  m_well0 + m_well1 * (bias) + m_well2 * (bias) * (bias)

// first diode of a stage, well on its cathode P
`define FIRST(a_node, p_node, alpha) \
  I(a_node, p_node) <+ mean_current(0, V(a_node, p_node), alpha * V(peak, vss), 0, \
    `LAW, 0, 0, 1, js_diffusion, js_recombination, vt);

// second diode of a stage, well on w_node below its cathode
`define SECOND(p_node, k_node, w_node, alpha) \
  vb = V(k_node, w_node); \
  I(p_node, k_node) <+ mean_current(1, V(p_node, k_node), alpha * V(peak, vss), vb, \
    `LAW, `WELL_LAW(vb), js_diffusion, js_recombination, vt); \
  I(p_node, w_node) <+ mean_current(2, V(p_node, k_node), alpha * V(peak, vss), vb, \
    `LAW, `WELL_LAW(vb), js_diffusion, js_recombination, vt); \
  I(k_node, w_node) <+ junction(vb, js_diffusion, js_recombination, vt);

analog begin
  vt = $vt;

  // stages, each second well on the stage's input
  `FIRST(vss, p1, alpha1)
  `SECOND(p1, n1, vss, alpha2)
  `FIRST(n1, p2, alpha3)
  `SECOND(p2, n2, n1, alpha4)
  `FIRST(n2, p3, alpha5)
  `SECOND(p3, n3, n2, alpha6)
  `FIRST(n3, p4, alpha7)
  `SECOND(p4, n4, n3, alpha8)
  `FIRST(n4, p5, alpha9)
  `SECOND(p5, out, n4, alpha10)

  // ladder capacitance
  I(p1, vss) <+ ddt(cp * V(p1, vss));
  I(p2, vss) <+ ddt(cp * V(p2, vss));
  I(p3, vss) <+ ddt(cp * V(p3, vss));
  I(p4, vss) <+ ddt(cp * V(p4, vss));
  I(p5, vss) <+ ddt(cp * V(p5, vss));
  I(n1, vss) <+ ddt(chold * V(n1, vss));
  I(n2, vss) <+ ddt(chold * V(n2, vss));
  I(n3, vss) <+ ddt(chold * V(n3, vss));
  I(n4, vss) <+ ddt(chold * V(n4, vss));
  I(out, vss) <+ ddt(chold * V(out, vss));
end
endmodule
