// Controller for the reference bench, started a fixed number of clocks ahead of a chosen table step.
`timescale 1ns / 1ps
module elb_cosim_preset
  import elb_table_pkg::*;
(
    input  wire [15:0] pins_in,     // start[7:0] clk rst_n cmp test tcode[3:0]
    output wire [19:0] pins_out_a,  // cmp_en integrate hold dac_bin[4:0] dac_therm[6:0] inj_en inj_code[3:0]
    output wire [19:0] pins_out_b   // count[16:0] over under valid
);
  localparam int AHEAD   = 260;     // clocks from the preset to the step of code start
  localparam int RELEASE = 10;      // as in elb_controller, so that tick and n agree

  logic [7:0]  start;
  logic [16:0] preset_n;

  assign start    = pins_in[15:8];
  assign preset_n = step_at(start) - 17'(AHEAD);

  // The ngspice shim keeps the last outputs of a run in static storage, which outlives the model at a reset,
  // so an output that ends one run high and starts the next high is never sent. Every output therefore stays
  // low until the first clock edge, as it is at the operating point.
  logic        started;
  logic [19:0] out_a, out_b;

  always @(posedge pins_in[7]) started <= 1'b1;
  assign pins_out_a = started ? out_a : '0;
  assign pins_out_b = started ? out_b : '0;

  // The library reads each bit with a 32-bit shift, so a wider vector aliases its upper bits.
  elb_controller core (
      .clk(pins_in[7]), .rst_n(pins_in[6]), .cmp(pins_in[5]), .test(pins_in[4]), .tcode(pins_in[3:0]),
      .cmp_en(out_a[19]), .integrate(out_a[18]), .hold(out_a[17]), .dac_bin(out_a[16:12]),
      .dac_therm(out_a[11:5]), .inj_en(out_a[4]), .inj_code(out_a[3:0]),
      .count(out_b[19:3]), .over(out_b[2]), .under(out_b[1]), .valid(out_b[0]));

  // PRESET
  // The frame state is written when RST_N rises, an edge on which the controller's own registers do not move,
  // so the writes race nothing. The first clock after it counts n = preset_n + 1, with code start - 1 tracking.
  always @(posedge pins_in[6]) begin
    if (start != 8'd0) begin
      core.tick        <= preset_n + 17'(RELEASE + 1);
      core.n           <= preset_n;
      core.code        <= start - 8'd1;
      core.measuring   <= 1'b1;
      core.integrate_q <= 1'b1;
      core.hold_q      <= 1'b0;
      core.en_q        <= 1'b1;
    end
  end
endmodule
