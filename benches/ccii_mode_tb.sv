// ccii_mode self-checking testbench: the same bench runs the RTL and the routed netlist
`timescale 1ns / 1ps

module ccii_mode_tb;

  localparam time SETTLE = 20ns;

  // outputs {enable, enb, sw_x, sw_xb, sw_z, sw_zb} for each {EN, TM1, TM0}
  localparam logic [5:0] OFF = 6'b010101;

  function automatic logic [5:0] expected(input logic [2:0] state);
    case (state)
      3'b100:  return 6'b100101;  // normal
      3'b101:  return 6'b101001;  // X load
      3'b110:  return 6'b100110;  // Z load
      3'b111:  return 6'b101010;  // gain test
      default: return OFF;
    endcase
  endfunction

  localparam logic [3:0] LEVELS = 4'bzx10;

  logic en_drive = 1'b0;
  logic tm0_drive = 1'b0;
  logic tm1_drive = 1'b0;
  logic pulls = 1'b0;
  int checks = 0;
  int failures = 0;

  wire EN, TM0, TM1;
  wire enable, enb, sw_x, sw_xb, sw_z, sw_zb;
  wire [5:0] outputs = {enable, enb, sw_x, sw_xb, sw_z, sw_zb};

  assign EN = en_drive;
  assign TM0 = tm0_drive;
  assign TM1 = tm1_drive;

  // The TM pull-downs are transistors outside the logic. A weak low stands in for them, so an
  // open pin reads 0 and any driven level wins.
  assign (weak0, highz1) TM0 = pulls ? 1'b0 : 1'bz;
  assign (weak0, highz1) TM1 = pulls ? 1'b0 : 1'bz;

  ccii_mode dut (
    .EN(EN), .TM0(TM0), .TM1(TM1),
    .enable(enable), .enb(enb),
    .sw_x(sw_x), .sw_xb(sw_xb), .sw_z(sw_z), .sw_zb(sw_zb)
  );

  task automatic drive(input logic en, input logic tm1, input logic tm0);
    en_drive = en;
    tm1_drive = tm1;
    tm0_drive = tm0;
  endtask

  task automatic check(input string what, input logic [5:0] expected);
    #SETTLE;
    checks++;
    if ($isunknown(outputs) || outputs !== expected) begin
      failures++;
      $display("FAIL %s: EN TM1 TM0 = %b%b%b, outputs %b, expected %b",
               what, EN, TM1, TM0, outputs, expected);
    end
  endtask

  // a functional state is {EN, TM1, TM0}; a reset state is a pair of LEVELS indices for TM1, TM0
  task automatic functional(input string what, input logic [2:0] state);
    drive(state[2], state[1], state[0]);
    check(what, expected(state));
  endtask

  task automatic reset(input string what, input int state);
    drive(1'b0, LEVELS[state / 4], LEVELS[state % 4]);
    check(what, OFF);
  endtask

  initial begin
    // every pin combination
    for (int state = 0; state < 8; state++)
      functional("pins", state[2:0]);

    // every mode change, each ordered pair
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++) begin
        functional("change from", from[2:0]);
        functional("change to", to[2:0]);
      end

    // reset: EN low with TM1 and TM0 at 0, 1, X and Z, then every transition between them
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
        reset("reset from", from);
        reset("reset to", to);
      end

    // EN falling from each mode into each reset state
    for (int from = 4; from < 8; from++)
      for (int to = 0; to < 16; to++) begin
        functional("enabled", from[2:0]);
        reset("disabled", to);
      end

    // open TM pins read as normal mode through the pull-downs
    pulls = 1'b1;
    functional("pulled", 3'b100);
    drive(1'b1, 1'bz, 1'bz);
    check("both pins open", expected(3'b100));
    drive(1'b1, 1'bz, 1'b1);
    check("TM1 open", expected(3'b101));
    drive(1'b1, 1'b1, 1'bz);
    check("TM0 open", expected(3'b110));
    drive(1'b0, 1'bz, 1'bz);
    check("disabled, both pins open", OFF);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
