// Test-mode decoder of the conveyor. EN passes to the bias and core as enable and enb, and
// TM1 and TM0 pick which of the two 500 ohm test loads close (00 normal, 01 X, 10 Z, 11 both).
// Every switch is gated by EN, so with EN low every load is open and the bias is off whatever
// the mode pins do, even when they float or read X.
module ccii_mode (
  input  logic EN,
  input  logic TM0,
  input  logic TM1,
  output logic enable,
  output logic enb,
  output logic sw_x,
  output logic sw_xb,
  output logic sw_z,
  output logic sw_zb
);

  assign enable = EN;
  assign enb    = ~EN;

  assign sw_x  = EN & TM0;
  assign sw_xb = ~sw_x;
  assign sw_z  = EN & TM1;
  assign sw_zb = ~sw_z;

endmodule
