`include "disciplines.vams"

module dll_charge_pump(up, dn, icp0, icp1, icp2, icp3, preset, vctl, vdd, vss);
input up, dn, icp0, icp1, icp2, icp3, preset;
inout vctl, vdd, vss;
electrical up, dn, icp0, icp1, icp2, icp3, preset, vctl, vdd, vss;
electrical recovery, up_switch, dn_switch;

// FIT
parameter real vdd_fit = 0.7 from (0:inf);
parameter real unit = 4.2e-6 from [0:inf);
parameter real base_units = 4 from [0:inf);  // units always on, the icp legs add to them
parameter real up_0 = 1.0;
parameter real up_1 = 1.0;
parameter real up_2 = 1.0;
parameter real up_3 = 1.0;
parameter real up_4 = 1.0;
parameter real up_5 = 1.0;
parameter real up_6 = 1.0;
parameter real up_7 = 1.0;
parameter real up_8 = 1.0;
parameter real up_9 = 1.0;
parameter real up_10 = 1.0;
parameter real dn_0 = 1.0;
parameter real dn_1 = 1.0;
parameter real dn_2 = 1.0;
parameter real dn_3 = 1.0;
parameter real dn_4 = 1.0;
parameter real dn_5 = 1.0;
parameter real dn_6 = 1.0;
parameter real dn_7 = 1.0;
parameter real dn_8 = 1.0;
parameter real dn_9 = 1.0;
parameter real dn_10 = 1.0;
parameter real up_switch_tau = 10e-12 from (0:inf);  // lag of each switch behind the detector's pulses
parameter real dn_switch_tau = 10e-12 from (0:inf);
parameter real up_switch_level = 0.5 from (0:1);    // turn-on level of each switch, fraction of full drive
parameter real dn_switch_level = 0.5 from (0:1);
parameter real switch_width = 0.05 from (0:inf);  // tanh width of the switches' turn-on, fraction of full drive
parameter real recovery_top = 1.0 from [0:inf);   // up source gain that vctl at the supply drives towards
parameter real recovery_knee = 0.9;                // vctl, as a fraction of vdd, half-way up the recovery target
parameter real recovery_width = 0.03 from (0:inf);
parameter real recovery_tau = 2e-9 from (0:inf);   // return of the up source once vctl has left the supply
parameter real recovery_rise = 200e-12 from (0:inf); // rise of the up source's gain while vctl sits near the supply

// PRESET
parameter real preset_resistance = 1e3 from (0:inf);
parameter real scale = 1e-12 from (0:inf);       // admittance of the state nodes only

real rail, fraction, p, unit_count, up_level, dn_level, up_table, dn_table, hold, target, tau, up_gate, dn_gate;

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

analog function real level;
  input v;
  real v;
  begin
    level = 0.5*(1 + tanh(40*(v - 0.5)));
  end
endfunction

analog begin
  // Newton starts from every node at zero, so the supply is floored where it divides.
  rail = max(V(vdd, vss), 0.1*vdd_fit);

  // UNITS
  unit_count = base_units + level(V(icp0, vss)/rail) + 2*level(V(icp1, vss)/rail)
    + 4*level(V(icp2, vss)/rail) + 8*level(V(icp3, vss)/rail);

  // SWITCHES
  // The detector's bridges ramp linearly, and each switch follows its clipped level with a lag.
  // A short pulse then carries more charge per picosecond than a long one, as the transistor
  // pump and detector do. The two switches have their own lags, so the charge per picosecond
  // near zero error differs between up and dn, and their own turn-on levels, which hold the
  // charge at zero error to zero.
  up_level = min(max(V(up, vss)/rail, 0), 1);
  dn_level = min(max(V(dn, vss)/rail, 0), 1);
  I(up_switch, vss) <+ scale*(V(up_switch, vss) - up_level)/up_switch_tau;
  I(up_switch, vss) <+ ddt(scale*V(up_switch, vss));
  I(dn_switch, vss) <+ scale*(V(dn_switch, vss) - dn_level)/dn_switch_tau;
  I(dn_switch, vss) <+ ddt(scale*V(dn_switch, vss));
  up_gate = 0.5*(1 + tanh((V(up_switch, vss) - up_switch_level)/switch_width));
  dn_gate = 0.5*(1 + tanh((V(dn_switch, vss) - dn_switch_level)/switch_width));

  // TABLES
  // Linear beyond the end knots, and never below zero.
  fraction = V(vctl, vss)/vdd_fit;
  p = 10*fraction;
  if (p < 0) begin
    up_table = up_0 + p*(up_1 - up_0);
    dn_table = dn_0 + p*(dn_1 - dn_0);
  end else if (p > 10) begin
    up_table = up_10 + (p - 10)*(up_10 - up_9);
    dn_table = dn_10 + (p - 10)*(dn_10 - dn_9);
  end else begin
    up_table =
    up_0*hat(p)
    + up_1*hat(p - 1)
    + up_2*hat(p - 2)
    + up_3*hat(p - 3)
    + up_4*hat(p - 4)
    + up_5*hat(p - 5)
    + up_6*hat(p - 6)
    + up_7*hat(p - 7)
    + up_8*hat(p - 8)
    + up_9*hat(p - 9)
    + up_10*hat(p - 10);
    dn_table =
    dn_0*hat(p)
    + dn_1*hat(p - 1)
    + dn_2*hat(p - 2)
    + dn_3*hat(p - 3)
    + dn_4*hat(p - 4)
    + dn_5*hat(p - 5)
    + dn_6*hat(p - 6)
    + dn_7*hat(p - 7)
    + dn_8*hat(p - 8)
    + dn_9*hat(p - 9)
    + dn_10*hat(p - 10);
  end
  up_table = max(up_table, 0);
  dn_table = max(dn_table, 0);

  // RECOVERY
  // The up source's gain follows a target set by vctl, which climbs near the supply where the
  // replica can't balance. It rises quickly there and returns slowly once vctl has left.
  hold = level(V(preset, vss)/rail);
  target = 1 + (recovery_top - 1)*0.5*(1 + tanh((fraction - recovery_knee)/recovery_width));
  tau = recovery_tau + (recovery_rise - recovery_tau)*0.5*(1 + tanh((target - V(recovery, vss))/0.05));
  I(recovery, vss) <+ scale*(V(recovery, vss) - target)/tau;
  I(recovery, vss) <+ ddt(scale*V(recovery, vss));

  // OUTPUT
  I(vss, vctl) <+ unit*unit_count*(up_gate*up_table*V(recovery, vss) - dn_gate*dn_table);
  I(vctl, vdd) <+ hold*V(vctl, vdd)/preset_resistance;
end
endmodule
