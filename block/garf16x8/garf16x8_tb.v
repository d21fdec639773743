// Gate-level bench of the routed garf16x8 slice: voted writes to every word, read back through RD
`timescale 1ns/1ps

module garf16x8_tb;
  localparam real PERIOD = 10.0;
  parameter CYCLE_LIMIT = 100;

  reg CLK = 1'b0;
  reg [2:0] WE = 3'b000;
  reg [1:0] WA = 2'b00;
  reg [7:0] WD = 8'h00;
  reg [1:0] RA = 2'b00;
  wire [7:0] RD;

  reg [7:0] expected [0:3];
  integer errors = 0;
  integer cycles = 0;
  integer word;

  garf16x8 dut (.CLK(CLK), .WE(WE), .WA(WA), .WD(WD), .RA(RA), .RD(RD));

  always #(PERIOD / 2) CLK = ~CLK;

  // watchdog
  always @(posedge CLK) begin
    cycles = cycles + 1;
    if (cycles > CYCLE_LIMIT) begin
      $display("watchdog: no end after %0d cycles", CYCLE_LIMIT);
      $display("BENCH FAIL");
      $finish(0);
    end
  end

  // Inputs change a quarter period after the falling edge, a quarter period before the rising one.
  task next_cycle;
    begin
      @(negedge CLK);
      #(PERIOD / 4);
    end
  endtask

  task present(input [1:0] address, input [7:0] data, input [2:0] copies);
    begin
      WE = copies;
      WA = address;
      WD = data;
      next_cycle;
      WE = 3'b000;
    end
  endtask

  task write(input [1:0] address, input [7:0] data, input [2:0] copies);
    begin
      present(address, data, copies);
      expected[address] = data;
    end
  endtask

  // a lone WE copy is outvoted and the word keeps its value
  task idle(input [1:0] address, input [7:0] data, input [2:0] copies);
    present(address, data, copies);
  endtask

  task read(input [1:0] address);
    begin
      RA = address;
      WD = ~expected[address];
      next_cycle;
      if (RD !== expected[address]) begin
        $display("mismatch: word %0d read %b, expected %b", address, RD, expected[address]);
        errors = errors + 1;
      end
    end
  endtask

  // Words are listed from 3 down to 0; three of the four writes hold one WE copy against the other two.
  task run_pass(input [31:0] data, input [11:0] copies, input [11:0] outvoted);
    begin
      for (word = 0; word < 4; word = word + 1)
        write(word, data[8 * word +: 8], copies[3 * word +: 3]);
      for (word = 0; word < 4; word = word + 1)
        idle(word, ~data[8 * word +: 8], outvoted[3 * word +: 3]);
      for (word = 0; word < 4; word = word + 1)
        read(word);
    end
  endtask

  initial begin
    next_cycle;

    // patterns and their complements
    run_pass({8'hc3, 8'h96, 8'h69, 8'h3c}, {3'b110, 3'b101, 3'b011, 3'b111}, {3'b000, 3'b100, 3'b010, 3'b001});
    run_pass({8'h3c, 8'h69, 8'h96, 8'hc3}, {3'b101, 3'b011, 3'b111, 3'b110}, {3'b001, 3'b000, 3'b100, 3'b010});

    // Above, two words whose addresses differ in one bit agree on the odd or on the even columns, and this pass
    // swaps those halves. Every pair of words then differs in every column in some pass. A driver wired to the
    // wrong word needs that to show, and so do two drivers enabled on one line, because notif1 drivers in
    // contention give x only where their words differ.
    run_pass({8'hf0, 8'h5a, 8'ha5, 8'h0f}, {3'b011, 3'b111, 3'b110, 3'b101}, {3'b010, 3'b001, 3'b000, 3'b100});

    if (errors == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL");
    $finish(0);
  end
endmodule
