`include "disciplines.vams"

module small(VDD, VSS);
inout VDD, VSS;
electrical VDD, VSS;

// PNP UNIT
parameter real is = 7.152e-18 from (0:inf);     // saturation current at tnom
parameter real q1_units = 12 from (0:inf);

// OUTPUT LADDER
parameter real unit_l = 18.2 from (0:inf);      // um
parameter real fixed_units = 105 from [0:inf);
parameter real tail_l = 14.35 from [0:inf);     // um, last strip of the fixed part
parameter real ladder_base = 234511 from (0:inf);   // ohm from VREF to VSS at code 0
parameter real ladder_ratio = 1.00298 from (1:inf);
parameter real ladder_head = 72.757 from [0:inf);
parameter real ladder_body_um = 56.642 from (0:inf);

// LEAF FIGURES
parameter real bank_b0 = 1, bank_b1 = 0, bank_b2 = 0, bank_b3 = 0;
parameter real vlogic = 0.02 from (0:inf);      // width of the smooth pin thresholds

analog begin
  I(VDD, VSS) <+ V(VDD, VSS)*is*ladder_base;  // real x = 5;
end
endmodule
