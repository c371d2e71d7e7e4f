// Stimulus-driven testbench of the routed controller that traces its outputs and dumps a window of activity.
`timescale 1ps / 1ps

module activity_tb;

  localparam int PERIOD = 10000;
  localparam int START = 1000;
  localparam int MAX_CYCLES = 20000;
  localparam int MAX_DIV_EDGES = 3 * MAX_CYCLES;
  localparam int DIV_PULSE = 1000;
  localparam int DIV_SPACING = 2000;
  localparam int SAMPLE = 1000;       // after the rising edge, past the flops' unit delay

  logic       ref_clk = 1'b1;
  logic       div_clk = 1'b0;
  logic       rst_n;
  logic       lead = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [15:0] track;
  logic [7:0] code;
  logic [2:0] ratio;
  logic       bias_en;
  logic       locked;
  logic       cal_fail;

  pll_ctrl dut (.*);

  // STIMULUS
  // One line a cycle: rst_n reg_we reg_addr reg_wdata lead div_edges div_offset_ps.
  // Inputs of line k change on the falling edge of ref_clk at START + PERIOD * k,
  // the rising edge follows half a period later, and the divided edges of the
  // line start at that rising edge plus the offset. The dump covers the lines
  // from +dump_from to the end.
  int rst_values[MAX_CYCLES];
  int we_values[MAX_CYCLES];
  int addr_values[MAX_CYCLES];
  int wdata_values[MAX_CYCLES];
  int lead_values[MAX_CYCLES];
  longint div_times[MAX_DIV_EDGES];
  int cycles;
  int div_edges;
  int dump_from;

  initial begin
    string stimulus_path;
    string trace_path;
    string dump_path;
    int stimulus;
    int trace;
    int edges;
    int offset;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace");
    if (!$value$plusargs("dump=%s", dump_path)) $fatal(1, "no +dump");
    if (!$value$plusargs("dump_from=%d", dump_from)) $fatal(1, "no +dump_from");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);

    cycles = 0;
    div_edges = 0;
    while ($fscanf(stimulus, "%d %d %d %d %d %d %d", rst_values[cycles], we_values[cycles], addr_values[cycles],
                   wdata_values[cycles], lead_values[cycles], edges, offset) == 7) begin
      for (int j = 0; j < edges; j++) begin
        div_times[div_edges] = START + longint'(PERIOD) * cycles + PERIOD / 2 + offset + j * DIV_SPACING;
        if (div_edges > 0 && div_times[div_edges] < div_times[div_edges-1] + DIV_SPACING)
          $fatal(1, "divided edges too close at cycle %0d", cycles);
        div_edges++;
      end
      cycles++;
    end
    $fclose(stimulus);
    if (dump_from < 0 || dump_from >= cycles) $fatal(1, "dump_from %0d is outside the %0d lines", dump_from, cycles);

    trace = $fopen(trace_path, "w");
    $dumpfile(dump_path);

    // Assert reset from an unknown level, as at power-up
    #100 rst_n = 1'b0;
    #(START - 100);

    fork
      for (int j = 0; j < div_edges; j++) begin
        #(div_times[j] - $time) div_clk = 1'b1;
        #(DIV_PULSE) div_clk = 1'b0;
      end
    join_none

    // DRIVE AND TRACE
    for (int k = 0; k < cycles; k++) begin
      if (k == dump_from) $dumpvars(0, dut);
      ref_clk   = 1'b0;
      rst_n     = rst_values[k][0];
      reg_we    = we_values[k][0];
      reg_addr  = addr_values[k][3:0];
      reg_wdata = wdata_values[k][7:0];
      lead      = lead_values[k][0];
      #(PERIOD / 2) ref_clk = 1'b1;
      #(SAMPLE);
      $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", k, code, band, ratio, bias_en, locked, cal_fail, reg_rdata,
                track);
      #(PERIOD / 2 - SAMPLE);
    end
    $fclose(trace);
    $finish;
  end

endmodule
