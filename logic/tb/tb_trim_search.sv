// Trim search bench
`timescale 1ns / 1ps

module tb_trim_search;

  localparam int    SW = 12;
  localparam real   TCLK = 20.0;
  localparam real   DELAY = 300.0;
  localparam real   VNOISE = 0.001;
  localparam int    LOW_TOP = trim_table_pkg::LOW_TOP;
  localparam real   VDD_HIGH = 3.3;
  localparam int    N_CODES = 32;

  logic          clk = 1'b0;
  logic          rst_n = 1'b0;
  logic          start = 1'b0;
  logic [SW-1:0] settle = 24;
  wire  [4:0]    code, pins;
  wire           done;

  // comparator and noise
  logic bad_model = 1'b0;
  logic noise_on = 1'b0, noise_val = 1'b0;
  wire  bad = noise_on ? noise_val : bad_model;

  trim_search #(.SW(SW)) dut (
      .clk(clk), .rst_n(rst_n), .start(start), .bad(bad), .settle(settle),
      .code(code), .pins(pins), .done(done));

  always #(TCLK / 2) clk = ~clk;

  real vdd, vdd_test, vsum, vref, vos, crossing;
  real r_fall[N_CODES], r_rise[N_CODES];
  int  kind, noise_order, want, tol, case_settle;
  int  failures = 0, n_cases = 0, ref_phases, noise_trials = 0, low_answers = 0;
  int  edges = 0, start_edge = -1, done_edge = -1;
  bit  searching = 1'b0;

  always @(posedge clk) edges = edges + 1;
  always @(posedge done) done_edge = edges;

  function automatic int phase_clocks();
    return int'(settle) + 2;
  endfunction

  // threshold model
  // bad = 1 when TAP = r VDD lies below VREF + Vos; r follows BAD (hysteresis).
  function automatic logic decide(input int c, input logic b);
    real r;
    r = b ? r_rise[c] : r_fall[c];
    return (vdd * r < vsum);
  endfunction

  function automatic bit borderline(input int c);
    real vth;
    vth = vsum / r_fall[c];
    return (noise_order != 0) && (vth - vdd < VNOISE) && (vdd - vth < VNOISE);
  endfunction

  always @(code or bad or vsum or vdd) bad_model <= #(DELAY) decide(code, bad);

  // Noise on a trial whose threshold lies within VNOISE of VDD: chatter, then
  // the first level of the order until 1.5 clocks before the decision edge,
  // then the second; the synchroniser's two clocks must hide the second.
  always @(code) begin
    noise_on = 1'b0;
    if (borderline(code)) begin
      int  w;
      real t_end;
      w = phase_clocks();
      #(DELAY);
      noise_on  = 1'b1;
      noise_trials++;
      noise_val = (noise_order == 2);
      t_end = (w - 4) * TCLK - DELAY;
      while (t_end > 0.0) begin
        #(1.3 * TCLK);
        t_end = t_end - 1.3 * TCLK;
        noise_val = ~noise_val;
      end
      noise_val = (noise_order == 1);
      #(2.5 * TCLK + t_end);
      noise_val = (noise_order == 2);
    end
  end

  // reference search
  // The lowest codes upward, then the ideal SAR on the model's decisions; a
  // borderline trial decides by the level that stood two clocks before the
  // decision edge. ref_phases counts the phases that the search takes.
  function automatic int ref_search();
    int   res, t;
    logic d;
    for (t = 0; t <= LOW_TOP; t++) begin
      d = borderline(t) ? (noise_order == 1) : decide(t, 1'b0);
      if (d) begin
        ref_phases = t + 1;
        return t;
      end
    end
    ref_phases = LOW_TOP + 1 + 10;
    res = 0;
    for (int b = 4; b >= 0; b--) begin
      t = (res | (1 << b)) - 1;
      d = borderline(t) ? (noise_order == 1) : decide(t, 1'b0);
      if (!d) res = res | (1 << b);
    end
    return res;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL case %0d (kind %0d, crossing %0.4f, noise %0d, settle %0d): %s",
             n_cases, kind, crossing, noise_order, settle, what);
  endtask

  // code changes on phase edges only
  always @(code)
    if (searching && start_edge >= 0 && ((edges - start_edge) % phase_clocks()) != 0)
      fail($sformatf("code changed to %0d off a phase edge (%0d clocks after start)",
                     code, edges - start_edge));

  // table
  int fd, n_table = -1;
  string path, tag;
  string line;

  task automatic load_table();
    int n, c, n_ratio;
    real a, b;
    if (!$value$plusargs("cases=%s", path)) path = "cases.txt";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open case table %s", path);
    n_ratio = 0;
    vdd = 0.0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line.substr(0, 0) == "#") continue;
      tag = "";
      n = $sscanf(line, "%s", tag);
      if (tag == "vdd") begin
        n = $sscanf(line, "vdd %f", vdd);
        if (n != 1) $fatal(1, "garbled line: %s", line);
      end else if (tag == "count") begin
        n = $sscanf(line, "count %d", n_table);
        if (n != 1) $fatal(1, "garbled line: %s", line);
      end else if (tag == "ratio") begin
        n = $sscanf(line, "ratio %d %f %f", c, a, b);
        if (n != 3 || c != n_ratio) $fatal(1, "garbled line: %s", line);
        r_fall[c] = a;
        r_rise[c] = b;
        n_ratio++;
      end
    end
    vdd_test = vdd;
    if (n_ratio != N_CODES || vdd <= 0.0 || n_table < 1) $fatal(1, "case table %s incomplete", path);
    void'($rewind(fd));
  endtask

  task automatic run_case();
    int ref_code, w, t_wait;
    n_cases++;
    vsum = vref + vos;
    settle = case_settle;
    w = phase_clocks();
    // Start held high holds code 0 while VDD comes down from 3.3 V, so that
    // BAD is 0 when the search begins.
    @(negedge clk) start = 1'b1;
    vdd = VDD_HIGH;
    repeat (w) @(negedge clk);
    vdd = vdd_test;
    repeat (w) @(negedge clk);
    start = 1'b0;
    start_edge = edges;
    searching = 1'b1;
    t_wait = 0;
    while (!done && t_wait < (LOW_TOP + 11) * w + 10) begin
      @(posedge clk);
      t_wait++;
    end
    #1;
    searching = 1'b0;
    ref_code = ref_search();
    if (ref_phases <= LOW_TOP + 1) low_answers++;
    if (!done) begin
      fail("no done");
      return;
    end
    if (done_edge - start_edge != ref_phases * w)
      fail($sformatf("done %0d clocks after start, expected %0d", done_edge - start_edge,
                     ref_phases * w));
    if (code !== ref_code)
      fail($sformatf("code %0d, reference search %0d", code, ref_code));
    if (code > want + tol || code + tol < want)
      fail($sformatf("code %0d, trim.py %0d (tolerance %0d)", code, want, tol));
    if (pins !== (code ^ 5'b10000)) fail($sformatf("pins %b for code %0d", pins, code));
    // done holds the code
    repeat (3 * w) begin
      @(posedge clk);
      #1;
      if (!done || code !== ref_code) begin
        fail($sformatf("code %0d / done %b not held", code, done));
        break;
      end
    end
  endtask

  task automatic reset_mid_search();
    n_cases++;
    kind = -1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3 * phase_clocks() + 5) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    if (code !== 5'd16 || pins !== 5'b00000 || done !== 1'b0)
      fail($sformatf("reset during a search: code %0d pins %b done %b", code, pins, done));
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  initial begin
    int n;
    load_table();
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    if (code !== 5'd16 || pins !== 5'b00000 || done !== 1'b0)
      fail($sformatf("after reset: code %0d pins %b done %b", code, pins, done));
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line.substr(0, 0) == "#") continue;
      tag = "";
      n = $sscanf(line, "%s", tag);
      if (tag != "case") continue;
      n = $sscanf(line, "case %d %f %f %f %d %d %d %d", kind, vref, vos, crossing,
                  noise_order, case_settle, want, tol);
      if (n != 8) $fatal(1, "garbled line: %s", line);
      run_case();
    end
    $fclose(fd);
    if (n_cases != n_table) fail($sformatf("%0d cases run, the table has %0d", n_cases, n_table));
    noise_order = 0;
    reset_mid_search();
    $display("cases = %0d", n_cases);
    $display("noise_trials = %0d", noise_trials);
    $display("low_top = %0d", LOW_TOP);
    $display("low_answers = %0d", low_answers);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(200_000_000.0);
    $fatal(1, "bench did not finish");
  end

endmodule
