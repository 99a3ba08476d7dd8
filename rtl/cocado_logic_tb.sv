`timescale 1ns / 1ps

// Self-checking bench of cocado_logic against an ideal pipeline model
module cocado_logic_tb;

  localparam real Period = 50.0;
  localparam real StrobeDelay = 2.0;
  localparam int Latency = 3;  // falls from the sample to the one before its code edge
  localparam int RandomSamples = 400;
  localparam int RampSamples = 600;
  localparam int Samples = RandomSamples + RampSamples;

  logic clk = 1'b0;
  logic pd;
  logic [6:1] dh = '0, dl = '0;
  logic [2:0] flash = '0;
  logic [7:0] code;
  logic valid;

  int failures = 0;
  int reset_unknowns = 0;

  // per sample: decision pairs, flash and the expected code
  logic [6:1] sample_dh[Samples];
  logic [6:1] sample_dl[Samples];
  logic [2:0] sample_flash[Samples];
  int expected[Samples];
  bit checked[Samples];

  // clock gate as in clockgen: PD only acts while CLK is low
  logic pd_gate = 1'b1;
  always @(negedge clk or posedge pd) pd_gate <= pd;
  always @(pd) if (!clk) pd_gate <= pd;

  cocado_logic dut (
      .clkd (clk & ~pd_gate),
      .pd   (pd),
      .dh   (dh),
      .dl   (dl),
      .flash(flash),
      .code (code),
      .valid(valid)
  );

  always #(Period / 2) clk = ~clk;

  // reference model
  function automatic int decide(real v, real threshold);
    return v > threshold ? 1 : (v < -threshold ? -1 : 0);
  endfunction

  function automatic void set_pair(int n, int stage, int d, bit bubble);
    sample_dh[n][stage] = bubble ? 1'b1 : d == 1;
    sample_dl[n][stage] = bubble ? 1'b0 : d >= 0;
  endfunction

  function automatic int equation(int n);
    int total = 126;
    int weight = 64;
    for (int s = 1; s <= 6; s++) begin
      int d = sample_dh[n][s] & sample_dl[n][s] ? 1 : (sample_dl[n][s] | sample_dh[n][s] ? 0 : -1);
      total += weight * d;
      weight /= 2;
    end
    return total + sample_flash[n][0] + sample_flash[n][1] + sample_flash[n][2];
  endfunction

  // random patterns, bubbles included, checked against the equation
  task automatic make_random(int n);
    for (int s = 1; s <= 6; s++) begin
      int r = $urandom_range(0, 3);
      set_pair(n, s, r - 1, r == 3);
    end
    sample_flash[n] = 3'($urandom_range(0, 7));
    expected[n] = equation(n);
    checked[n] = 1'b1;
  endtask

  // ideal stages on a slow ramp, checked against the ideal quantiser away from ties
  task automatic make_ideal(int n, real v);
    real residue = v;
    real lsb = 1.0 / 256.0;
    real position = (v + 0.5) / lsb;
    int d;
    d = decide(residue, 0.125);
    set_pair(n, 1, d, 1'b0);
    residue = residue - d * 0.25;
    d = decide(residue, 0.0625);
    set_pair(n, 2, d, 1'b0);
    residue = residue - d * 0.125;
    for (int s = 3; s <= 6; s++) begin
      d = decide(residue, 0.03125);
      set_pair(n, s, d, 1'b0);
      residue = 2.0 * residue - d * 0.125;
    end
    sample_flash[n] = {residue > 0.0625, residue > 0.0, residue > -0.0625};
    expected[n] = $floor(position);
    checked[n] = position - $floor(position) > 0.01 && position - $floor(position) < 0.99;
  endtask

  int seed = 7;

  initial begin
    void'($urandom(seed));
    for (int n = 0; n < RandomSamples; n++) make_random(n);
    for (int n = 0; n < RampSamples; n++)
      make_ideal(RandomSamples + n, -0.5 + (n + 0.37) / RampSamples);
  end

  // decisions change just after their strobes: S1, S3, S5 and the flash after CLK falls
  int fall_index = -1;

  always @(negedge clk) begin
    fall_index++;
    #(StrobeDelay);
    dh[1] = pick_dh(fall_index, 1);
    dl[1] = pick_dl(fall_index, 1);
    dh[3] = pick_dh(fall_index - 1, 3);
    dl[3] = pick_dl(fall_index - 1, 3);
    dh[5] = pick_dh(fall_index - 2, 5);
    dl[5] = pick_dl(fall_index - 2, 5);
    flash = fall_index >= 3 && fall_index - 3 < Samples ? sample_flash[fall_index-3] : 3'b000;
  end

  always @(posedge clk) begin
    #(StrobeDelay);
    dh[2] = pick_dh(fall_index, 2);
    dl[2] = pick_dl(fall_index, 2);
    dh[4] = pick_dh(fall_index - 1, 4);
    dl[4] = pick_dl(fall_index - 1, 4);
    dh[6] = pick_dh(fall_index - 2, 6);
    dl[6] = pick_dl(fall_index - 2, 6);
  end

  function automatic logic pick_dh(int n, int stage);
    return n >= 0 && n < Samples ? sample_dh[n][stage] : 1'b0;
  endfunction

  function automatic logic pick_dl(int n, int stage);
    return n >= 0 && n < Samples ? sample_dl[n][stage] : 1'b0;
  endfunction

  // code of sample n must hold after the rising edge that follows fall n + Latency
  int first_sample = 0;

  always @(posedge clk) begin
    int n;
    #(Period / 4);
    n = fall_index - Latency;
    if (!pd && n >= first_sample && n < Samples && checked[n] && code !== 8'(expected[n])) begin
      failures++;
      if (failures <= 10)
        $display("sample %0d: code %0d, expected %0d", n, code, expected[n]);
    end
  end

  // reset and wake checks
  task automatic count_unknowns(string where);
    for (int i = 0; i < 8; i++) if (code[i] !== 1'b0) reset_unknowns++;
    if (valid !== 1'b0) reset_unknowns++;
    if (code !== 8'b0 || valid !== 1'b0) $display("%s: code %b valid %b", where, code, valid);
  endtask

  int rises_after_pd;
  int valid_rise;

  always @(posedge clk) if (!pd && !pd_gate) rises_after_pd++;

  always @(posedge valid) valid_rise = rises_after_pd;

  task automatic expect_valid_at(int clocks, string where);
    if (valid_rise != clocks) begin
      failures++;
      $display("%s: valid after clock %0d, expected %0d", where, valid_rise, clocks);
    end
  endtask

  initial begin
    // PD from power-up: outputs must be known zeros at once
    pd = 1'b1;
    #(3.3 * Period);
    count_unknowns("PD at power-up");

    // wake: PD falls while CLK is low
    @(negedge clk);
    #(Period / 8);
    first_sample = fall_index + 2;
    rises_after_pd = 0;
    pd = 1'b0;
    repeat (31) @(posedge clk);
    #1;
    if (valid !== 1'b0) begin
      failures++;
      $display("valid high after clock 31");
    end
    @(posedge clk);
    #1;
    if (valid !== 1'b1) begin
      failures++;
      $display("valid low after clock 32");
    end
    expect_valid_at(32, "first wake");

    // run the patterns through, then PD clears D and valid at once, mid-period
    wait (fall_index == Samples + 8);
    #(Period / 8);
    pd = 1'b1;
    #0.1;
    count_unknowns("PD raised while CLK is high");

`ifndef GATE_LEVEL
    // every wake counter state with PD low must reach valid and stay there; the gate-level
    // netlist has no count register to load, so it skips this part
    for (int start = 0; start < 32; start++) begin
      @(negedge clk);
      #(Period / 8);
      pd = 1'b0;
      repeat (3) @(posedge clk);
      #1;
      dut.count = 5'(start);
      valid_rise = -1;
      rises_after_pd = 0;
      repeat (34) @(posedge clk);
      #1;
      if (valid !== 1'b1) begin
        failures++;
        $display("counter start %0d: valid %b after 37 clocks", start, valid);
      end
      @(negedge clk);
      pd = 1'b1;
      #1;
    end

`endif

    // second wake from PD, same count
    #(2 * Period);
    @(negedge clk);
    #(Period / 8);
    first_sample = Samples;
    rises_after_pd = 0;
    valid_rise = -1;
    pd = 1'b0;
    repeat (40) @(posedge clk);
    expect_valid_at(32, "second wake");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
