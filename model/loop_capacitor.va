`include "disciplines.vams"

module dll_loop_capacitor(p, n);
inout p, n;
electrical p, n;
parameter real c = 60e-15 from (0:inf);
// vctl has no DC path while preset is low, so a 1 TOhm leak keeps the operating point solvable.
// It draws under 1 pA, far below the pump's own leakage budget.
parameter real leak = 1e-12 from [0:inf);

analog I(p, n) <+ ddt(c*V(p, n)) + leak*V(p, n);
endmodule
