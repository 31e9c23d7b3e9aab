// Controller for the late-frame bench, moved on to 260 clocks ahead of a table step that TCODE selects.
`timescale 1ns / 1ps
module elb_cosim_late
  import elb_table_pkg::*;
(
    input  wire [7:0]  pins_in,     // clk rst_n cmp test tcode[3:0]
    output wire [19:0] pins_out_a,  // cmp_en integrate hold dac_bin[4:0] dac_therm[6:0] inj_en inj_code[3:0]
    output wire [19:0] pins_out_b   // count[16:0] over under valid
);
  localparam int AHEAD   = 260;     // clocks from the preset to the step, so VREF settles at the code below
  localparam int RELEASE = 10;      // as in elb_controller, so that tick and n agree

  // START STEP
  // The channel ignores TCODE while TEST is low, so the bench selects the step with it.
  logic [7:0]  start;
  logic [16:0] preset_n;

  always_comb begin
    case (pins_in[3:0])
      4'd1:    start = 8'd32;       // binary-to-thermometer carry
      4'd2:    start = 8'd251;      // extension step
      default: start = 8'd0;
    endcase
  end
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
  // The frame starts as usual when RST_N rises. On the falling clock edge after n = 20, before the first counted
  // sample, the wrapper moves it on to 260 clocks before the step, so the comparator has been clocked for 30
  // clocks and its output is fresh. The controller's own registers never move on a falling edge but en_low's.
  logic moved;
  always @(negedge pins_in[7] or negedge pins_in[6]) begin
    if (!pins_in[6]) begin
      moved <= 1'b0;
    end else if (!moved && start != 8'd0 && core.measuring && core.n == 17'd20) begin
      core.tick <= preset_n + 17'(RELEASE + 1);
      core.n    <= preset_n;
      core.code <= start - 8'd1;
      moved     <= 1'b1;
    end
  end
endmodule
