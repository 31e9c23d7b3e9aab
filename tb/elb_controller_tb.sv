// Self-checking testbench of the controller, with expected results from the vectors file.
`timescale 1ns / 1ps

module elb_controller_tb;

  localparam int MAX_FRAMES  = 64;
  localparam int MAX_CLOCKS  = 80000;
  localparam int CODES       = 255;
  localparam int SHOWN       = 40;  // failures printed in full

  // DEVICE UNDER TEST
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        test = 1'b0;
  logic [3:0]  tcode = '0;
  logic        cmp, cmp_en, integrate, hold, inj_en, over, under, valid;
  logic [4:0]  dac_bin;
  logic [6:0]  dac_therm;
  logic [3:0]  inj_code;
  logic [16:0] count;

  elb_controller dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .test(test), .tcode(tcode),
      .cmp_en(cmp_en), .integrate(integrate), .hold(hold), .dac_bin(dac_bin), .dac_therm(dac_therm),
      .inj_en(inj_en), .inj_code(inj_code), .count(count), .over(over), .under(under), .valid(valid));

  elb_frontend_model frontend (
      .clk(clk), .cmp_en(cmp_en), .integrate(integrate), .hold(hold), .dac_bin(dac_bin),
      .dac_therm(dac_therm), .inj_en(inj_en), .inj_code(inj_code), .cmp(cmp));

  // VECTORS
  real period_ns = 10.0;
  int  frame_clk = 80000;
  int  release_clk = 10;
  int  reset_clk = 25;
  int  frames = 0;
  int  frames_declared = -1;
  int  steps = 0;

  logic [7:0] code_expected [MAX_CLOCKS];
  logic       hold_expected [MAX_CLOCKS];

  logic [8*40-1:0] label     [MAX_FRAMES];
  logic [8*8-1:0]  kind      [MAX_FRAMES];
  real             electrode [MAX_FRAMES];
  int pins_at [MAX_FRAMES], pins_test [MAX_FRAMES], pins_code [MAX_FRAMES], reset_at [MAX_FRAMES];
  int count_expected [MAX_FRAMES], over_expected [MAX_FRAMES], under_expected [MAX_FRAMES];
  int valid_at [MAX_FRAMES];
  int inj_en_before [MAX_FRAMES], inj_code_before [MAX_FRAMES];
  int inj_en_after [MAX_FRAMES], inj_code_after [MAX_FRAMES];

  int failures = 0;
  int checks = 0;

  task automatic fail(input int frame, input int clock, input string what, input int got, input int want);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %0s frame clock %0d: %0s is %0d, expected %0d", label[frame], clock, what, got, want);
  endtask

  task automatic expect_bit(input int frame, input int clock, input string what, input logic got, input int want);
    checks++;
    if (got !== want[0]) fail(frame, clock, what, (got === 1'b1) ? 1 : (got === 1'b0) ? 0 : -1, want);
  endtask

  task automatic expect_bus(input int frame, input int clock, input string what, input logic [16:0] got,
                            input int want);
    checks++;
    if ($isunknown(got)) fail(frame, clock, what, -1, want);
    else if (got !== 17'(want)) fail(frame, clock, what, got, want);
  endtask

  task automatic read_vectors(input string path);
    int fd, fields, code, clock, code_at, hold_at;
    logic [8*24-1:0] keyword, name;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR: cannot open the vectors file %0s", path);
      $finish;
    end
    for (int n = 0; n < MAX_CLOCKS; n++) begin
      code_expected[n] = 8'd0;
      hold_expected[n] = 1'b0;
    end

    while (!$feof(fd) && frames_declared < 0) begin
      keyword = '0;
      fields = $fscanf(fd, " %s", keyword);
      if (fields != 1) break;
      if (keyword == "constant") begin
        name = '0;
        if ($fscanf(fd, " %s %f", name, value) != 2) break;
        case (name)
          "period_ns":      begin period_ns = value; frontend.period_ns = value; end
          "vrst_v":         frontend.vrst_v = value;
          "capacitance_f":  frontend.capacitance_f = value;
          "v0_v":           frontend.v0_v = value;
          "lsb_v":          frontend.lsb_v = value;
          "lag_clk":        frontend.lag_clk = value;
          "injector_lsb_a": frontend.injector_lsb_a = value;
          "frame_clk":      frame_clk = int'(value);
          "release_clk":    release_clk = int'(value);
          "reset_clk":      reset_clk = int'(value);
          default: begin
            $display("ERROR: unknown constant %0s", name);
            $finish;
          end
        endcase
      end else if (keyword == "step") begin
        if ($fscanf(fd, " %d %d %d %d", code, clock, code_at, hold_at) != 4) break;
        // every clock from the code's appearance on shows it, and the hold covers the clock before it to n_k
        for (int n = code_at; n < MAX_CLOCKS; n++) code_expected[n] = 8'(code);
        for (int n = hold_at; n < clock; n++) hold_expected[n] = 1'b1;
        steps++;
      end else if (keyword == "frame") begin
        if (frames == MAX_FRAMES) begin
          $display("ERROR: more than %0d frames", MAX_FRAMES);
          $finish;
        end
        label[frames] = '0;
        kind[frames] = '0;
        if ($fscanf(fd, " %s %s %f %d %d %d %d %d %d %d %d %d %d %d %d", label[frames], kind[frames],
                    electrode[frames], pins_at[frames], pins_test[frames], pins_code[frames],
                    reset_at[frames], count_expected[frames], over_expected[frames], under_expected[frames],
                    valid_at[frames], inj_en_before[frames], inj_code_before[frames], inj_en_after[frames],
                    inj_code_after[frames]) != 15) break;
        frames++;
      end else if (keyword == "end") begin
        if ($fscanf(fd, " %d", frames_declared) != 1) break;
      end else begin
        $display("ERROR: unknown line %0s in the vectors file", keyword);
        $finish;
      end
    end
    $fclose(fd);

    if (frames_declared != frames || frames == 0 || steps != CODES || frame_clk > MAX_CLOCKS) begin
      $display("ERROR: vectors file %0s is incomplete (%0d frames of %0d, %0d steps)", path, frames,
               frames_declared, steps);
      $finish;
    end
  endtask

  // CLOCK
  always #(period_ns / 2) clk = ~clk;

  // CHECKS
  // Outputs are looked at 70% into each cycle, after the falling edge that moves the comparator enable.
  logic have_results = 1'b0;        // COUNT and the flags are known to hold a frame's results
  int   count_held, over_held, under_held;

  task automatic check_clock(input int frame, input int clock, input logic in_reset);
    int n, finish, code, inj_en_want, inj_code_want;
    logic measuring, open;
    logic [20:0] want;

    n = clock - release_clk;
    finish = (valid_at[frame] < 0) ? MAX_CLOCKS : valid_at[frame];
    measuring = (kind[frame] != "settle") && !in_reset;
    open = measuring && n >= 0 && n < finish;
    code = open ? code_expected[n] : 0;

    if (in_reset) begin
      inj_en_want = test;
      inj_code_want = tcode;
    end else if (measuring && n >= finish) begin
      inj_en_want = inj_en_after[frame];
      inj_code_want = inj_code_after[frame];
    end else begin
      inj_en_want = inj_en_before[frame];
      inj_code_want = inj_code_before[frame];
    end

    // all at once, then one by one after a mismatch
    want = {open, measuring && n < finish, measuring && n == finish, open && hold_expected[n], 5'(code % 32),
            7'((1 << (code / 32)) - 1), inj_en_want[0], 4'(inj_code_want)};
    checks += 8;
    if ({integrate, cmp_en, valid, hold, dac_bin, dac_therm, inj_en, inj_code} !== want) begin
      checks -= 8;
      expect_bit(frame, clock, "integrate", integrate, open);
      expect_bit(frame, clock, "cmp_en", cmp_en, measuring && n < finish);
      expect_bit(frame, clock, "valid", valid, measuring && n == finish);
      expect_bit(frame, clock, "hold", hold, open && hold_expected[n]);
      expect_bus(frame, clock, "dac_bin", dac_bin, code % 32);
      expect_bus(frame, clock, "dac_therm", dac_therm, (1 << (code / 32)) - 1);
      expect_bit(frame, clock, "inj_en", inj_en, inj_en_want);
      expect_bus(frame, clock, "inj_code", 17'(inj_code), inj_code_want);
    end

    if (measuring && n == finish) begin
      have_results = 1'b1;
      count_held = count_expected[frame];
      over_held = over_expected[frame];
      under_held = under_expected[frame];
    end
    if (have_results) begin
      checks += 3;
      if ({count, over, under} !== {17'(count_held), over_held[0], under_held[0]}) begin
        checks -= 3;
        expect_bus(frame, clock, "count", count, count_held);
        expect_bit(frame, clock, "over", over, over_held);
        expect_bit(frame, clock, "under", under, under_held);
      end
    end
  endtask

  // The comparator gates its clock with CMP_EN, which therefore may move only while CLK is low.
  int frame_now = 0;
  always @(cmp_en)
    if (rst_n === 1'b1) begin
      checks++;
      if (clk !== 1'b0) fail(frame_now, -1, "CLK at an edge of cmp_en", 1, 0);
    end

  // FRAMES
  task automatic run_frame(input int frame);
    frame_now = frame;
    for (int clock = 0; clock < frame_clk; clock++) begin
      @(posedge clk);
      #(period_ns * 0.1);
      if (clock == 0) frontend.set_electrode(electrode[frame]);
      if (clock == pins_at[frame]) begin
        test = pins_test[frame][0];
        tcode = pins_code[frame][3:0];
      end

      if (clock == reset_at[frame]) begin
        rst_n = 1'b0;
        have_results = 1'b0;
        #(period_ns * 0.6);
        check_clock(frame, clock, 1'b1);

        // The pins must pass straight through while RST_N is low.
        for (int held = 1; held < reset_clk; held++) begin
          @(posedge clk);
          #(period_ns * 0.1);
          test = held[0];
          tcode = 4'(held);
          #(period_ns * 0.6);
          check_clock(frame, clock + held, 1'b1);
        end
        test = pins_test[frame][0];
        tcode = pins_code[frame][3:0];
        @(negedge clk);
        rst_n = 1'b1;
        return;
      end

      #(period_ns * 0.6);
      check_clock(frame, clock, 1'b0);
    end
  endtask

  initial begin
    string path;

    if (!$value$plusargs("vectors=%s", path)) begin
      $display("ERROR: no +vectors=FILE");
      $finish;
    end
    read_vectors(path);

    // The first frame starts at the first rising edge after RST_N rises.
    frontend.set_electrode(electrode[0]);
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    for (int frame = 0; frame < frames; frame++) run_frame(frame);

    failures += frontend.history_misses;
    $display("%0d frames, %0d checks", frames, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stops a bench that no longer advances; without its result line the run counts as failed.
  initial begin
    #1;
    wait (frames > 0);
    #((frames + 2) * frame_clk * period_ns);
    $display("ERROR: the bench ran past its last frame");
    $finish;
  end

endmodule
