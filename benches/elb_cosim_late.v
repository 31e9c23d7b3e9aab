// Controller for the late-frame bench, started 260 clocks ahead of a table step that TCODE selects.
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

  // The library reads each bit with a 32-bit shift, so a wider vector aliases its upper bits.
  elb_controller core (
      .clk(pins_in[7]), .rst_n(pins_in[6]), .cmp(pins_in[5]), .test(pins_in[4]), .tcode(pins_in[3:0]),
      .cmp_en(pins_out_a[19]), .integrate(pins_out_a[18]), .hold(pins_out_a[17]), .dac_bin(pins_out_a[16:12]),
      .dac_therm(pins_out_a[11:5]), .inj_en(pins_out_a[4]), .inj_code(pins_out_a[3:0]),
      .count(pins_out_b[19:3]), .over(pins_out_b[2]), .under(pins_out_b[1]), .valid(pins_out_b[0]));

  // PRESET
  // The frame state is written when RST_N rises, an edge on which the controller's own registers do not move.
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
