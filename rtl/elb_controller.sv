// Frame sequencer, time counter and reference stepping of the Elbion readout channel.
`timescale 1ns / 1ps

module elb_controller
  import elb_table_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,        // 1 when VINT < VREF
    input  logic        test,
    input  logic [3:0]  tcode,
    output logic        cmp_en,
    output logic        integrate,  // 0 holds the integrator at VRST
    output logic        hold,       // 1 holds VREF, 0 tracks the DAC
    output logic [4:0]  dac_bin,
    output logic [6:0]  dac_therm,
    output logic        inj_en,
    output logic [3:0]  inj_code,
    output logic [16:0] count,
    output logic        over,
    output logic        under,
    output logic        valid
);

  localparam int FRAME   = 80000;
  localparam int RELEASE = 10;
  localparam int FIRST   = 20;
  localparam int LAST    = 79000;
  localparam int LEAD    = 100;
  localparam int LATENCY = 2;       // synchroniser stages behind the comparator

  logic [16:0] tick;                // clocks since frame start
  logic [16:0] n;                   // clocks since release
  logic [7:0]  code;
  logic [1:0]  sync;
  logic        measuring;
  logic        settle;              // frame spent with the integrator held
  logic        settle_next;
  logic        en_q, integrate_q, hold_q;  // every register resets to 0
  logic        inj_en_q;
  logic [3:0]  inj_code_q;

  // DECISIONS
  logic [16:0] sample;
  logic        crossed, expired, finish;
  logic [16:0] next_step;

  assign sample    = n - 17'(LATENCY);
  assign crossed   = measuring && sync[1] && n >= 17'(FIRST + LATENCY);
  assign expired   = measuring && !crossed && sample == 17'(LAST);
  assign finish    = crossed || expired;
  assign next_step = step_at(code + 8'd1);

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick        <= '0;
      n           <= '0;
      code        <= '0;
      sync        <= '0;
      measuring   <= 1'b0;
      settle      <= 1'b0;
      settle_next <= 1'b0;
      en_q        <= 1'b0;
      integrate_q <= 1'b0;
      hold_q      <= 1'b0;
      count       <= '0;
      over        <= 1'b0;
      under       <= 1'b0;
      valid       <= 1'b0;
    end else begin
      valid <= 1'b0;
      sync  <= {sync[0], cmp};
      tick  <= (tick == 17'(FRAME - 1)) ? '0 : tick + 17'd1;

      if (tick == '0) begin
        en_q        <= !settle_next;
        settle      <= settle_next;
        settle_next <= 1'b0;
      end

      if (tick == 17'(RELEASE) && !settle) begin
        integrate_q <= 1'b1;
        measuring   <= 1'b1;
        n         <= '0;
      end else if (measuring) begin
        n <= n + 17'd1;
      end

      // The hold comes one clock before the code, so the DAC's switching glitch never reaches the held level.
      if (measuring && !finish && code != 8'd255) begin
        if (n + 17'd1 == next_step - 17'(LEAD + 1)) hold_q <= 1'b1;
        if (n + 17'd1 == next_step - 17'(LEAD)) code <= code + 8'd1;
      end
      if (measuring && !finish && hold_q && n + 17'd1 == step_at(code)) hold_q <= 1'b0;

      if (finish) begin
        measuring <= 1'b0;
        integrate_q <= 1'b0;
        en_q      <= 1'b0;
        code      <= '0;
        hold_q    <= 1'b0;
        count     <= expired ? 17'(LAST) : sample;
        over      <= crossed && sample == 17'(FIRST);
        under     <= expired;
        valid     <= 1'b1;
        settle_next <= test && !inj_en_q;
      end
    end
  end

  // COMPARATOR ENABLE
  // The comparator gates its clock with this enable, so it moves only after a falling edge, while CLK is low.
  logic en_low;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) en_low <= 1'b0;
    else        en_low <= en_q;
  end

  // TEST MODE
  // The injector follows TEST and TCODE only while the integrator is held, so the open-pin loop settles before a release.
  // Under reset, and until the first clock after it, the pins pass straight through; standard-cell gates beside the
  // controller repeat that pass-through, because the co-simulated controller drives 0 at an operating point.
  logic inj_held;                   // 0 passes the pins through
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inj_held   <= 1'b0;
      inj_en_q   <= 1'b0;
      inj_code_q <= '0;
    end else begin
      inj_held <= 1'b1;
      if (!inj_held || finish) begin
        inj_en_q   <= test;
        inj_code_q <= tcode;
      end
    end
  end

  // OUTPUTS
  // Every output but the injector's is 0 in the frame-start state, because the co-simulated controller drives 0 at
  // an operating point.
  assign cmp_en    = en_low;
  assign integrate = integrate_q;
  assign hold      = hold_q;
  assign dac_bin   = code[4:0];
  assign dac_therm = {code[7:5] >= 3'd7, code[7:5] >= 3'd6, code[7:5] >= 3'd5, code[7:5] >= 3'd4,
                      code[7:5] >= 3'd3, code[7:5] >= 3'd2, code[7:5] >= 3'd1};
  assign inj_en    = inj_held ? inj_en_q : test;
  assign inj_code  = inj_held ? inj_code_q : tcode;

endmodule
