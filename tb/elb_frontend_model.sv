// Behavioural integrator, held reference and clocked comparator around the controller.
`timescale 1ns / 1ps

module elb_frontend_model (
    input  logic       clk,
    input  logic       cmp_en,
    input  logic       integrate,
    input  logic       hold,
    input  logic [4:0] dac_bin,
    input  logic [6:0] dac_therm,
    input  logic       inj_en,
    input  logic [3:0] inj_code,
    output logic       cmp
);

  // CONSTANTS
  // The testbench overwrites these from the vectors file before the first release.
  real period_ns      = 10.0;
  real vrst_v         = 2.0;
  real capacitance_f  = 200e-15;
  real v0_v           = 1.0;
  real lsb_v          = 0.960 / 255;
  real lag_clk        = 2.29;
  real injector_lsb_a = 40e-9;
  real electrode_a    = 0.0;

  // HISTORY
  // The comparator decides on what VINT and VREF were one lag before the edge, so their recent changes are kept.
  localparam int DEPTH = 16;
  real reference_time [DEPTH];
  real reference_level[DEPTH];
  real ramp_time      [DEPTH];
  real ramp_start     [DEPTH];
  real ramp_current   [DEPTH];
  int  reference_last = 0;
  int  ramp_last = 0;
  int  history_misses = 0;          // look-ups older than the history, each one a testbench failure

  initial begin
    for (int i = 0; i < DEPTH; i++) begin
      reference_time[i]  = -1.0e30;
      reference_level[i] = 1.0;
      ramp_time[i]       = -1.0e30;
      ramp_start[i]      = 2.0;
      ramp_current[i]    = 0.0;
    end
    cmp = 1'b0;
  end

  function automatic real dac_level();
    int units = 0;
    for (int i = 0; i < 7; i++) units += dac_therm[i];
    return v0_v + lsb_v * (32 * units + dac_bin);
  endfunction

  function automatic real total_current();
    return electrode_a + ((inj_en === 1'b1) ? inj_code * injector_lsb_a : 0.0);
  endfunction

  // Icarus 13 crashes on a variable declared inside a loop of an automatic function, so slot is declared first.
  function automatic real reference_at(input real when);
    int slot;
    for (int age = 0; age < DEPTH; age++) begin
      slot = (reference_last - age + DEPTH) % DEPTH;
      if (reference_time[slot] <= when) return reference_level[slot];
    end
    history_misses++;
    return 0.0;
  endfunction

  function automatic real integrator_at(input real when);
    int slot;
    for (int age = 0; age < DEPTH; age++) begin
      slot = (ramp_last - age + DEPTH) % DEPTH;
      if (ramp_time[slot] <= when)
        return ramp_start[slot] - ramp_current[slot] * (when - ramp_time[slot]) * 1e-9 / capacitance_f;
    end
    history_misses++;
    return 0.0;
  endfunction

  task automatic push_reference(input real level);
    reference_last = (reference_last + 1) % DEPTH;
    reference_time[reference_last]  = $realtime;
    reference_level[reference_last] = level;
  endtask

  task automatic push_ramp(input real start, input real current);
    ramp_last = (ramp_last + 1) % DEPTH;
    ramp_time[ramp_last]    = $realtime;
    ramp_start[ramp_last]   = start;
    ramp_current[ramp_last] = current;
  endtask

  task automatic set_electrode(input real current);
    electrode_a = current;
    if (integrate === 1'b1) push_ramp(integrator_at($realtime), total_current());
  endtask

  // SAMPLE AND HOLD
  always @(hold or dac_bin or dac_therm)
    if (hold === 1'b0) push_reference(dac_level());

  // INTEGRATOR
  always @(posedge integrate) push_ramp(vrst_v, total_current());
  always @(negedge integrate) push_ramp(vrst_v, 0.0);
  always @(inj_en or inj_code)
    if (integrate === 1'b1) push_ramp(integrator_at($realtime), total_current());

  // COMPARATOR
  real looked;
  always @(posedge clk) begin
    if (cmp_en === 1'b1) begin
      looked = $realtime - lag_clk * period_ns;
      cmp <= integrator_at(looked) < reference_at(looked);
    end
  end

endmodule
