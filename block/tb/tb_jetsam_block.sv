`timescale 1ns/1ps
// Self-checking testbench of jetsam_block, for the RTL and (with GATE defined) a netlist.
module tb_jetsam_block;

  localparam realtime PERIOD = 20.0;
  localparam realtime SETTLE_TIME = 2.0;
  localparam int READ_CYCLES = 9;
  localparam int READ_EDGES = 8;
  localparam int TIMEOUT_CYCLES = 64;
  localparam logic [3:0] RESET_PUF_COUNT = 4'd3;

  logic       clk;
  logic       rst_n;
  logic       cmd_read;
  logic       cmd_puf;
  logic [3:0] puf_cycles;
  wire        busy;
  wire        dout;
  wire        dout_valid;
  wire        dout_twin;

  jetsam_block dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmd_read  (cmd_read),
      .cmd_puf   (cmd_puf),
      .puf_cycles(puf_cycles),
      .busy      (busy),
      .dout      (dout),
      .dout_valid(dout_valid),
      .dout_twin (dout_twin)
  );

  // The cells are instantiated by name, so these paths are the same in the RTL and the netlist.
  wire       reg_clk = dut.u_bit0.CLK;
  wire       reg_clk_last = dut.u_bit7.CLK;
  wire       puf_b = dut.u_bit0.PUF_B;
  // the FSM's PUF_B ahead of the spine driver's buffer, whose rise and fall delays differ
  wire       puf_b_fsm = dut.u_spine.PUF_B;
  wire [7:0] stored = {dut.u_bit7.Q, dut.u_bit6.Q, dut.u_bit5.Q, dut.u_bit4.Q,
                       dut.u_bit3.Q, dut.u_bit2.Q, dut.u_bit1.Q, dut.u_bit0.Q};
  wire       twin_clk = dut.u_twin0.CLK;
  wire       twin_clk_last = dut.u_twin7.CLK;
  wire [7:0] twin_stored = {dut.u_twin7.Q, dut.u_twin6.Q, dut.u_twin5.Q, dut.u_twin4.Q,
                            dut.u_twin3.Q, dut.u_twin2.Q, dut.u_twin1.Q, dut.u_twin0.Q};

  integer seed = 7349;
  int passes = 0;
  int failures = 0;
  int misses = 0;
  int unexpected_passes = 0;

  // A listed miss is a check that fails for a known reason. It is reported as XFAIL and does
  // not fail the run; if it passes it is reported as XPASS.
  function automatic string known_miss(input string item);
`ifdef VERILATOR
    if (item == "register x after PUF mode")
      return "Verilator has no x, so the unresolved slave of the model reads as 0";
`endif
    return "";
  endfunction

  task automatic check(input string name, input string item, input bit ok, input string detail);
    string reason;
    reason = known_miss(item);
    if (ok && reason == "") begin
      passes++;
    end else if (ok) begin
      unexpected_passes++;
      $display("XPASS %s: %s, a listed miss", name, item);
    end else if (reason != "") begin
      misses++;
      $display("XFAIL %s: %s: %s, expected because %s", name, item, detail, reason);
    end else begin
      failures++;
      $display("FAIL %s: %s at %0t: %s", name, item, $time, detail);
    end
  endtask

  // register monitors, armed once the reset is asserted (every net is x before)

  bit      monitoring = 0;
  int      reg_edges = 0;
  int      last_edges = 0;
  int      puf_pulses = 0;
  int      overlaps = 0;
  int      early_edges = 0;
  realtime puf_fall_time = 0.0;
  realtime puf_rise_time = -1000.0;
  realtime puf_low_time = 0.0;
  realtime fsm_fall_time = 0.0;
  realtime fsm_low_time = 0.0;

  always @(posedge reg_clk) begin
    reg_edges++;
    if ($realtime - puf_rise_time < SETTLE_TIME)
      early_edges++;
  end

  always @(posedge reg_clk_last)
    last_edges++;

  int twin_edges = 0;
  int twin_last_edges = 0;

  always @(posedge twin_clk)
    twin_edges++;

  always @(posedge twin_clk_last)
    twin_last_edges++;

  always @(negedge puf_b)
    if (monitoring) begin
      puf_pulses++;
      puf_fall_time = $realtime;
    end

  always @(posedge puf_b)
    if (monitoring) begin
      puf_rise_time = $realtime;
      puf_low_time = puf_rise_time - puf_fall_time;
    end

  always @(negedge puf_b_fsm)
    if (monitoring)
      fsm_fall_time = $realtime;

  always @(posedge puf_b_fsm)
    if (monitoring)
      fsm_low_time = $realtime - fsm_fall_time;

  always @(puf_b or reg_clk)
    if (monitoring && puf_b !== 1'b1 && reg_clk !== 1'b0)
      overlaps++;

  // clock

  string power_on_phase = "low";

  initial begin
    clk = 1'b0;
    if ($test$plusargs("power_on_clock_high")) begin
      clk = 1'b1;
      power_on_phase = "high";
    end
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    #(PERIOD * 10000);
    $display("FAIL timeout");
    $fatal(1, "tb_jetsam_block: timeout");
  end

  // stimulus helpers

  // The model keeps its state in slave and writes it only when an input edge calls for it, so
  // a value written there stands until the next register clock edge.
  task automatic deposit(input logic [7:0] word);
    dut.u_bit0.slave = word[0];
    dut.u_bit1.slave = word[1];
    dut.u_bit2.slave = word[2];
    dut.u_bit3.slave = word[3];
    dut.u_bit4.slave = word[4];
    dut.u_bit5.slave = word[5];
    dut.u_bit6.slave = word[6];
    dut.u_bit7.slave = word[7];
  endtask

  // The twin's model starts at x, and a reset during a readout leaves its word part shifted, so
  // the testbench writes a known word there at power-on and after each such reset.
  logic [7:0] twin_word;

  task automatic deposit_twin(input logic [7:0] word);
    dut.u_twin0.slave = word[0];
    dut.u_twin1.slave = word[1];
    dut.u_twin2.slave = word[2];
    dut.u_twin3.slave = word[3];
    dut.u_twin4.slave = word[4];
    dut.u_twin5.slave = word[5];
    dut.u_twin6.slave = word[6];
    dut.u_twin7.slave = word[7];
    twin_word = word;
  endtask

  function automatic logic [7:0] random_word();
    return 8'($random(seed));
  endfunction

  task automatic reset_cycles(input int cycles);
    rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // Issues a command on a falling edge, so the FSM takes it on the next rising edge, and
  // follows it until busy falls. For a PUF command it deposits the resolved word as soon as
  // puf_b is back high, since the cell model gives x there. With disturb set, both commands
  // are held high for as long as the block is busy, to show that they are ignored.
  task automatic run_command(input string name, input bit puf, input logic [3:0] cycles,
                             input logic [7:0] word, input bit disturb);
    logic [7:0] received;
    int bits;
    int unknown_valid;
    int busy_cycles;
    int edges_at_start;
    int last_at_start;
    int edges_before_read;
    int pulses_at_start;
    int expected_low;
    int expected_busy;
    bit deposited;
    logic [7:0] twin_before;
    logic [8:0] twin_received;
    int twin_at_start;
    int twin_last_at_start;
    int twin_before_read;

    expected_low = (cycles == 4'd0) ? 1 : int'(cycles);
    expected_busy = puf ? expected_low + 1 + READ_CYCLES : READ_CYCLES;
    edges_at_start = reg_edges;
    last_at_start = last_edges;
    pulses_at_start = puf_pulses;
    edges_before_read = reg_edges;
    twin_before = twin_word;
    twin_at_start = twin_edges;
    twin_last_at_start = twin_last_edges;
    twin_before_read = twin_edges;
    twin_received = 'x;
    deposited = 0;
    received = 'x;
    bits = 0;
    unknown_valid = 0;
    busy_cycles = 0;

    // dout_twin is the twin's last Q, so it shows the twin's bit 7 before the first edge
    @(negedge clk);
    twin_received = {twin_received[7:0], dout_twin};
    cmd_puf <= puf;
    cmd_read <= !puf;
    puf_cycles <= cycles;
    @(negedge clk);
    cmd_puf <= disturb;
    cmd_read <= disturb;
    puf_cycles <= ~cycles;

    while (busy === 1'b1 && busy_cycles < TIMEOUT_CYCLES) begin
      if (puf && !deposited && puf_pulses != pulses_at_start && puf_b === 1'b1) begin
        check(name, "register x after PUF mode", stored === 8'bxxxxxxxx,
              $sformatf("register holds %b", stored));
        check(name, "twin word kept in PUF mode", twin_stored === twin_before,
              $sformatf("twin holds %b, wanted %b", twin_stored, twin_before));
        edges_before_read = reg_edges;
        twin_before_read = twin_edges;
        deposit(word);
        deposited = 1;
      end
      if (dout_valid === 1'b1) begin
        received = {received[6:0], dout};
        twin_received = {twin_received[7:0], dout_twin};
        bits++;
      end else if (dout_valid !== 1'b0) begin
        unknown_valid++;
      end
      busy_cycles++;
      @(negedge clk);
    end
    cmd_puf <= 1'b0;
    cmd_read <= 1'b0;

    check(name, "busy cycles", busy === 1'b0 && busy_cycles == expected_busy,
          $sformatf("busy %b after %0d cycles, wanted %0d", busy, busy_cycles, expected_busy));
    check(name, "bits out", bits == 8 && unknown_valid == 0,
          $sformatf("%0d valid bits, dout_valid unknown in %0d cycles", bits, unknown_valid));
    check(name, "word", received === word,
          $sformatf("read %b, stored %b", received, word));
    check(name, "register edges",
          reg_edges - edges_at_start == READ_EDGES && last_edges - last_at_start == READ_EDGES,
          $sformatf("%0d edges at bit 0 and %0d at bit 7, wanted %0d",
                    reg_edges - edges_at_start, last_edges - last_at_start, READ_EDGES));
    check(name, "word kept", stored === word,
          $sformatf("register holds %b after the readout, wanted %b", stored, word));

    // The twin shifts the same bits on the same edges, so its old word comes out on dout_twin
    // a cycle ahead of dout, followed by bit 7 of the new one, and it then holds the new word.
    check(name, "twin bits out", twin_received === {twin_before, word[7]},
          $sformatf("dout_twin gave %b, wanted %b", twin_received, {twin_before, word[7]}));
    check(name, "twin register edges",
          twin_edges - twin_at_start == READ_EDGES
            && twin_last_edges - twin_last_at_start == READ_EDGES,
          $sformatf("%0d edges at u_twin0 and %0d at u_twin7, wanted %0d",
                    twin_edges - twin_at_start, twin_last_edges - twin_last_at_start, READ_EDGES));
    check(name, "twin holds the word read out", twin_stored === word,
          $sformatf("twin holds %b after the readout, wanted %b", twin_stored, word));
    twin_word = word;
    if (puf) begin
      check(name, "PUF mode reached", deposited, "puf_b never fell and rose again");
      check(name, "register clock held during PUF mode", edges_before_read == edges_at_start,
            $sformatf("%0d edges before the readout", edges_before_read - edges_at_start));
      check(name, "twin clock held during PUF mode", twin_before_read == twin_at_start,
            $sformatf("%0d edges before the readout", twin_before_read - twin_at_start));
      check(name, "one puf_b pulse", puf_pulses - pulses_at_start == 1,
            $sformatf("%0d pulses", puf_pulses - pulses_at_start));
      check(name, "puf_b low time", fsm_low_time > PERIOD * expected_low - 0.001
                                      && fsm_low_time < PERIOD * expected_low + 0.001,
            $sformatf("%0.3f ns, wanted %0.3f ns", fsm_low_time, PERIOD * expected_low));
      check(name, "puf_b low time at the register", puf_low_time > fsm_low_time - 0.1
                                                      && puf_low_time < fsm_low_time + 0.1,
            $sformatf("%0.3f ns, the FSM's %0.3f ns", puf_low_time, fsm_low_time));
    end else begin
      check(name, "no puf_b pulse", puf_pulses == pulses_at_start,
            $sformatf("%0d pulses", puf_pulses - pulses_at_start));
    end

    // no command left over
    repeat (2) @(negedge clk);
    check(name, "idle after", busy === 1'b0 && reg_edges - edges_at_start == READ_EDGES,
          $sformatf("busy %b, %0d edges", busy, reg_edges - edges_at_start));
  endtask

  // Starts a command, asserts the reset a given number of cycles after the edge that takes it,
  // in the high or the low phase of the clock, and checks that the block is idle with the
  // register clock low at once and stays so through the reset and after it.
  logic [3:0] states_high = '0;
  logic [3:0] states_low = '0;

  task automatic reset_during(input bit puf, input int cycle, input bit high_phase);
    string name;
    string command;
    string phase;
    int edges_at_reset;
    int twin_at_reset;

    command = "readout";
    if (puf)
      command = "PUF evaluation";
    phase = "low";
    if (high_phase)
      phase = "high";
    name = $sformatf("reset %0d cycles into a %s, clock %s", cycle, command, phase);
    @(negedge clk);
    cmd_puf <= puf;
    cmd_read <= !puf;
    puf_cycles <= RESET_PUF_COUNT;
    cmd_puf <= #(PERIOD) 1'b0;
    cmd_read <= #(PERIOD) 1'b0;
    #(PERIOD / 2 + cycle * PERIOD + (high_phase ? PERIOD / 4 : PERIOD * 3 / 4));

`ifndef GATE
    if (high_phase)
      states_high[dut.u_ctrl.state] = 1'b1;
    else
      states_low[dut.u_ctrl.state] = 1'b1;
`endif
    rst_n = 1'b0;
    edges_at_reset = reg_edges;
    twin_at_reset = twin_edges;
    #(PERIOD / 20);
    check(name, "idle", busy === 1'b0 && dout_valid === 1'b0,
          $sformatf("busy %b dout_valid %b", busy, dout_valid));
    check(name, "register clock low", reg_clk === 1'b0 && reg_clk_last === 1'b0
                                      && twin_clk === 1'b0 && twin_clk_last === 1'b0,
          $sformatf("register clock %b, twin clock %b", reg_clk, twin_clk));
    check(name, "puf_b high", puf_b === 1'b1, $sformatf("puf_b %b", puf_b));

    repeat (2) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(name, "no edge after reset",
          reg_edges == edges_at_reset && twin_edges == twin_at_reset && busy === 1'b0,
          $sformatf("%0d edges, %0d at the twin, busy %b", reg_edges - edges_at_reset,
                    twin_edges - twin_at_reset, busy));
  endtask

  // tests

  logic [7:0] word;
  logic [3:0] count;

  initial begin
    rst_n = 1'bx;
    cmd_read = 1'b0;
    cmd_puf = 1'b0;
    puf_cycles = 4'd0;

    // Power-on: the reset is asserted as the supply comes up, and the deposit stands for the
    // values that the slaves resolve to.
    #1;
    rst_n = 1'b0;
    #1;
    monitoring = 1;
    check("power-on", "register clock low", reg_clk === 1'b0 && twin_clk === 1'b0,
          $sformatf("register clock %b, twin clock %b", reg_clk, twin_clk));
    check("power-on", "puf_b high", puf_b === 1'b1, $sformatf("puf_b %b", puf_b));
    word = random_word();
    deposit(word);
    deposit_twin(random_word());
    reset_cycles(3);
    repeat (5) @(negedge clk);
    check("power-on", "no register edge before the first readout",
          reg_edges == 0 && last_edges == 0 && twin_edges == 0 && twin_last_edges == 0,
          $sformatf("%0d edges, %0d at the twin", reg_edges, twin_edges));
    check("power-on", "power-up word still stored", stored === word,
          $sformatf("register holds %b, deposited %b", stored, word));
    check("power-on", "twin power-up word still stored", twin_stored === twin_word,
          $sformatf("twin holds %b, deposited %b", twin_stored, twin_word));
    run_command("power-up readout", 0, 4'd0, word, 0);
    run_command("second readout", 0, 4'd0, word, 0);

    // readouts of chosen words
    for (int i = 0; i < 8; i++) begin
      word = 8'h01 << i;
      deposit(word);
      run_command($sformatf("readout of %b", word), 0, 4'd0, word, 0);
    end
    deposit(8'h00);
    run_command("readout of 00000000", 0, 4'd0, 8'h00, 0);
    deposit(8'hff);
    run_command("readout of 11111111", 0, 4'd0, 8'hff, 0);
    word = random_word();
    deposit(word);
    run_command("readout with commands held while busy", 0, 4'd0, word, 1);

    // every count, then random ones
    for (int cycles = 0; cycles < 16; cycles++)
      run_command($sformatf("PUF evaluation, count %0d", cycles), 1, 4'(cycles), random_word(), 0);
    run_command("PUF evaluation with commands held while busy", 1, 4'd2, random_word(), 1);
    repeat (8) begin
      count = 4'($random(seed));
      run_command($sformatf("PUF evaluation, random count %0d", count), 1, count, random_word(), 0);
    end
    word = random_word();
    run_command("readout after PUF evaluations", 1, 4'd1, word, 0);
    run_command("second readout after PUF evaluations", 0, 4'd0, word, 0);

    // a reset in every state, in both phases of the clock
    for (int cycle = 0; cycle <= READ_CYCLES; cycle++)
      for (int phase = 0; phase < 2; phase++) begin
        reset_during(0, cycle, phase[0]);
        word = random_word();
        deposit(word);
        deposit_twin(random_word());
        run_command($sformatf("readout after reset %0d cycles into a readout", cycle), 0, 4'd0,
                    word, 0);
      end
    for (int cycle = 0; cycle <= int'(RESET_PUF_COUNT) + 1 + READ_CYCLES; cycle++)
      for (int phase = 0; phase < 2; phase++) begin
        reset_during(1, cycle, phase[0]);
        word = random_word();
        deposit(word);
        deposit_twin(random_word());
        run_command($sformatf("readout after reset %0d cycles into a PUF evaluation", cycle), 0,
                    4'd0, word, 0);
      end
`ifndef GATE
    check("reset", "every state reached, clock high", states_high == 4'b1111,
          $sformatf("states reached %b", states_high));
    check("reset", "every state reached, clock low", states_low == 4'b1111,
          $sformatf("states reached %b", states_low));
`else
    $display("NOTE the netlist has no state register by name; the RTL run checks that the same resets reach every state");
`endif

    // whole run
    check("whole run", "puf_b low only while the register clock is low", overlaps == 0,
          $sformatf("%0d overlaps", overlaps));
    check("whole run", "register edges at least 2 ns after puf_b rises", early_edges == 0,
          $sformatf("%0d early edges", early_edges));

    $display("tb_jetsam_block %s %s, clock %s at power-on: PASS %0d FAIL %0d XFAIL %0d XPASS %0d",
`ifdef GATE
             "gate",
`else
             "rtl",
`endif
`ifdef VERILATOR
             "verilator",
`else
             "icarus",
`endif
             power_on_phase, passes, failures, misses, unexpected_passes);
    if (failures != 0)
      $fatal(1, "tb_jetsam_block: %0d failures", failures);
    $finish;
  end

endmodule
