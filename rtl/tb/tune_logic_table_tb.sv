`timescale 1ns/1ps
module tune_logic_table_tb;

  // the master's Gm a code comes from +gm=<file> (64 lines, siemens); +gm2=<file> is a second
  // table switched in between two measurements after the first lock, and +tracks=<n> the
  // measurements run after it; prints "code <n>" at the first lock, "tracked <n>" at the end
  parameter int K_LOW = 160;
  parameter int N_LOW = 1000;
  parameter int HYST = 3;

  localparam real C_M = 4.7e-12;
  localparam real T_D = 10e-9;
  localparam real JITTER_NS = 1.0;

  logic clk = 0, rst_n = 0, auto_mode = 1, range_high = 0, osc = 0;
  logic [5:0] code_pins = 0;
  logic [3:0] trim = 8;
  wire [5:0] code;
  wire master_en, beta_sel, locked;

  tune_logic #(
    .K_LOW(K_LOW), .N_LOW(N_LOW), .HYST(HYST), .START_CYCLES(64), .SETTLE_CYCLES(32), .TIMEOUT_CYCLES(256)
  ) dut (.*);

  always #31.25 clk = ~clk;

  real gm[64];
  integer seed = 7;

  task automatic read_table(input string name);
    integer fd = $fopen(name, "r");
    if (fd == 0) begin
      $display("FAIL cannot open %s", name);
      $finish(0);
    end
    for (int c = 0; c < 64; c++)
      if ($fscanf(fd, "%f", gm[c]) != 1) begin
        $display("FAIL %s: line %0d", name, c + 1);
        $finish(0);
      end
    $fclose(fd);
  endtask

  initial forever begin
    wait (master_en);
    #(0.5e9 * (4.0 * (beta_sel ? 3.0 : 1.0) * C_M / gm[code] + 4.0 * T_D)
      + JITTER_NS * $dist_uniform(seed, -1000, 1000) / 1000.0);
    osc = master_en ? ~osc : 1'b0;
  end

  string name;
  int pins = 0, tracks = 0;

  initial begin
    if (!$value$plusargs("gm=%s", name)) begin
      $display("FAIL no +gm");
      $finish(0);
    end
    read_table(name);
    void'($value$plusargs("pins=%d", pins));
    void'($value$plusargs("tracks=%d", tracks));
    code_pins = pins;
    #200 rst_n = 1;
    wait (locked);
    $display("code %0d", code);
    if ($value$plusargs("gm2=%s", name)) begin
      @(negedge beta_sel);
      read_table(name);
      repeat (tracks) @(posedge beta_sel);
      $display("tracked %0d", code);
    end
    $display("done");
    $finish(0);
  end

  initial begin
    #100ms;
    $display("FAIL watchdog");
    $finish(0);
  end

endmodule
