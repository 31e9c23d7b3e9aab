// Controller behind vectors of at most 32 bits, for Verilator's d_cosim library.
`timescale 1ns / 1ps
module elb_cosim (
    input  wire [7:0]  pins_in,     // clk rst_n cmp test tcode[3:0]
    output wire [19:0] pins_out_a,  // cmp_en integrate hold dac_bin[4:0] dac_therm[6:0] inj_en inj_code[3:0]
    output wire [19:0] pins_out_b   // count[16:0] over under valid
);
  // The library reads each bit with a 32-bit shift, so a wider vector aliases its upper bits.
  elb_controller core (
      .clk(pins_in[7]), .rst_n(pins_in[6]), .cmp(pins_in[5]), .test(pins_in[4]), .tcode(pins_in[3:0]),
      .cmp_en(pins_out_a[19]), .integrate(pins_out_a[18]), .hold(pins_out_a[17]), .dac_bin(pins_out_a[16:12]),
      .dac_therm(pins_out_a[11:5]), .inj_en(pins_out_a[4]), .inj_code(pins_out_a[3:0]),
      .count(pins_out_b[19:3]), .over(pins_out_b[2]), .under(pins_out_b[1]), .valid(pins_out_b[0]));
endmodule
