// Reset test of the controller: no unknown output under reset or after the first clock.
`timescale 1ns / 1ps

module elb_reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  STARTS = 3;       // clock stopped low, stopped high, running

  logic                base = 1'b0;
  logic [STARTS-1:0]   running = 3'b100;
  logic [STARTS-1:0]   stopped_level = 3'b010;
  logic [STARTS-1:0]   clk;
  logic                rst_n;
  logic [STARTS-1:0][41:0] outputs;

  always #(PERIOD_NS / 2) base = ~base;

  for (genvar start = 0; start < STARTS; start++) begin : starts
    logic        cmp_en, integrate, hold, inj_en, over, under, valid;
    logic [4:0]  dac_bin;
    logic [6:0]  dac_therm;
    logic [3:0]  inj_code;
    logic [16:0] count;

    assign clk[start] = running[start] ? base : stopped_level[start];

    elb_controller dut (
        .clk(clk[start]), .rst_n(rst_n), .cmp(1'b0), .test(1'b0), .tcode(4'd0),
        .cmp_en(cmp_en), .integrate(integrate), .hold(hold), .dac_bin(dac_bin), .dac_therm(dac_therm),
        .inj_en(inj_en), .inj_code(inj_code), .count(count), .over(over), .under(under), .valid(valid));

    assign outputs[start] = {cmp_en, integrate, hold, dac_bin, dac_therm, inj_en, inj_code, count, over, under,
                             valid};
  end

  int unknowns = 0;
  int looks = 0;

  task automatic look(input string when);
    logic [41:0] seen;
    for (int start = 0; start < STARTS; start++) begin
      seen = outputs[start];
      looks++;
      for (int bit_index = 0; bit_index < 42; bit_index++)
        if (seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1) unknowns++;
      if ($isunknown(seen)) $display("UNKNOWN start %0d %0s: %b", start, when, seen);
    end
  endtask

  // RST_N is driven low 1 ps after time 0, because a level held from time 0 makes no edge, and a stopped
  // clock leaves the asynchronous reset of RTL or cell models nothing else to act on.
  initial begin
    #0.001;
    rst_n = 1'b0;
    #(PERIOD_NS * 6.3);
    look("under reset");

    // the stopped clocks start while the base clock is low, then RST_N rises
    @(negedge base);
    #(PERIOD_NS * 0.1);
    running = '1;
    @(negedge base);
    #(PERIOD_NS * 0.2);
    rst_n = 1'b1;
    #(PERIOD_NS * 0.1);
    look("with reset released");
    @(posedge base);
    #(PERIOD_NS * 0.3);
    look("after the first clock");
    @(negedge base);
    #(PERIOD_NS * 0.1);
    look("after the first falling edge");

    $display("%0d looks", looks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
