`include "disciplines.vams"

module dll_bias_lag(in, out, vss);
input in;
output out;
inout vss;
electrical in, out, vss;

// FIT
parameter real vdd_fit = 0.7 from (0:inf);
parameter real tau_0 = 50e-12 from (0:inf);
parameter real tau_1 = 50e-12 from (0:inf);
parameter real tau_2 = 50e-12 from (0:inf);
parameter real tau_3 = 50e-12 from (0:inf);
parameter real tau_4 = 50e-12 from (0:inf);
parameter real tau_5 = 50e-12 from (0:inf);
parameter real tau_6 = 50e-12 from (0:inf);
parameter real tau_7 = 50e-12 from (0:inf);
parameter real tau_8 = 50e-12 from (0:inf);
parameter real tau_9 = 50e-12 from (0:inf);
parameter real tau_10 = 50e-12 from (0:inf);
parameter real scale = 1e-12 from (0:inf); // sets the node's admittance only

real p, tau;

analog function real hat;
  input x;
  real x;
  begin
    if (x < -1 || x > 1)
      hat = 0;
    else if (x < 0)
      hat = 1 + x;
    else
      hat = 1 - x;
  end
endfunction

analog begin
  // The lag follows vctl itself, held at the end knots outside the supply.
  p = min(max(10*V(in, vss)/vdd_fit, 0), 10);
  tau = tau_0*hat(p) + tau_1*hat(p - 1) + tau_2*hat(p - 2) + tau_3*hat(p - 3) + tau_4*hat(p - 4)
    + tau_5*hat(p - 5) + tau_6*hat(p - 6) + tau_7*hat(p - 7) + tau_8*hat(p - 8) + tau_9*hat(p - 9)
    + tau_10*hat(p - 10);
  I(out, vss) <+ scale*(V(out, vss) - V(in, vss))/tau;
  I(out, vss) <+ ddt(scale*V(out, vss));
end
endmodule
