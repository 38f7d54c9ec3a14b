`include "disciplines.vams"

module dll_bias_lag(in, out, vss);
input in;
output out;
inout vss;
electrical in, out, vss;
parameter real tau = 50e-12 from (0:inf);
parameter real scale = 1e-12 from (0:inf); // sets the node's admittance only

analog begin
  I(out, vss) <+ scale*(V(out, vss) - V(in, vss))/tau;
  I(out, vss) <+ ddt(scale*V(out, vss));
end
endmodule
