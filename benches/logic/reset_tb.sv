// Reset test of the control logic
`timescale 1ns / 1ps

// Outputs are not checked until the delayed reset has reached the registers
// at power-up, the chain's stages times the cell's falling delay. APB reads
// are made in the phases where pclk runs. Every other output sample that holds
// an X or Z bit counts as an unknown, and so do an output or register off its
// reset value and gate_en high where a reset holds it low, so that the reset
// row fails on each. Run with +dlygate=fast or slow.
module reset_tb;

  localparam real SampleNs = 1.0;
  localparam real MarginNs = 0.5;
  localparam real PulseNs  = 8.0;

  logic        ref_clk;
  logic        fb_clk;
  logic        pclk;
  logic        rst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [4:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [4:0]  band;
  logic [5:0]  icp;
  logic        hold;
  logic        preset;
  logic        gate_en;
  logic        gate_clr;
  logic        bias_en;
  logic        reg_en;
  logic [4:0]  n;
  logic        cnt_rstb;
  logic        ref_lost;
  logic        locked;

  bit          ref_run;
  bit          fb_run;
  bit          pclk_run;
  bit          fb_follow;
  bit          checking;
  string       phase;
  int          unknowns;
  int          phase_unknowns;
  int          samples;
  int          value_errors;
  int          reads;
  real         assert_ns;
  real         release_ns;
  bit          gate_held;
  int          gate_openings;

  shrike_logic u_dut (
    .ref_clk_i  (ref_clk),
    .fb_clk_i   (fb_clk),
    .pclk_i     (pclk),
    .rst_ni     (rst_n),
    .psel_i     (psel),
    .penable_i  (penable),
    .pwrite_i   (pwrite),
    .paddr_i    (paddr),
    .pwdata_i   (pwdata),
    .prdata_o   (prdata),
    .pready_o   (pready),
    .pslverr_o  (pslverr),
    .band_o     (band),
    .icp_o      (icp),
    .hold_o     (hold),
    .preset_o   (preset),
    .gate_en_o  (gate_en),
    .gate_clr_o (gate_clr),
    .bias_en_o  (bias_en),
    .reg_en_o   (reg_en),
    .n_o        (n),
    .cnt_rstb_o (cnt_rstb),
    .ref_lost_o (ref_lost),
    .locked_o   (locked)
  );

  // Clocks that can be held at 0
  initial begin
    ref_clk = 1'b0;
    forever begin
      #10;
      ref_clk = ref_run ? ~ref_clk : 1'b0;
    end
  end

  initial begin
    pclk = 1'b0;
    #3.3;
    forever begin
      #9.7;
      pclk = pclk_run ? ~pclk : 1'b0;
    end
  end

  // fb_clk follows the band while the pump is parked and the reference after
  initial begin
    real period;
    fb_clk = 1'b0;
    period = 21.3;
    forever begin
      if (!fb_run) begin
        fb_clk = 1'b0;
        #1;
      end else begin
        fb_clk = 1'b1;
        #(period / 2.0);
        fb_clk = 1'b0;
        #(period / 2.0);
        if (fb_follow && !$isunknown(band)) begin
          period = hold ? 20.0 * (0.85 + 0.01 * band) : period + 0.3 * (20.0 - period);
        end
      end
    end
  end

  // Count unknown outputs
  function automatic int count_unknown();
    int k;
    k = 0;
    if ($isunknown(prdata))   k++;
    if ($isunknown(pready))   k++;
    if ($isunknown(pslverr))  k++;
    if ($isunknown(band))     k++;
    if ($isunknown(icp))      k++;
    if ($isunknown(hold))     k++;
    if ($isunknown(preset))   k++;
    if ($isunknown(gate_en))  k++;
    if ($isunknown(gate_clr)) k++;
    if ($isunknown(bias_en))  k++;
    if ($isunknown(reg_en))   k++;
    if ($isunknown(n))        k++;
    if ($isunknown(cnt_rstb)) k++;
    if ($isunknown(ref_lost)) k++;
    if ($isunknown(locked))   k++;
    return k;
  endfunction

  // Chain delays of this run's delay cells
  initial begin
    #0.001;
    assert_ns  = u_dut.u_reset_delay.Stages * u_dut.u_reset_delay.u_chain.g_stage[0].u_cell.fall_delay;
    release_ns = u_dut.u_reset_delay.Stages * u_dut.u_reset_delay.u_chain.g_stage[0].u_cell.rise_delay;
    $display("  delayed reset asserts %0.2f ns and releases %0.2f ns after its input",
             assert_ns, release_ns);
  end

  // gate_en must stay low wherever gate_held is set
  always @(gate_en or gate_held) begin
    if (gate_held && gate_en === 1'b1) begin
      gate_openings++;
      $display("  gate_en %b at %0.3f ns while it must stay low", gate_en, $realtime);
    end
  end

  initial begin
    #0.002;
    #(assert_ns + MarginNs);
    forever begin
      if (checking) begin
        int k;
        k = count_unknown();
        unknowns += k;
        phase_unknowns += k;
        samples++;
      end
      #(SampleNs);
    end
  end

  // Reset values of the outputs
  task automatic expect_reset(input string where);
    logic [32:0] got;
    logic [32:0] want;
    got  = {band, icp, hold, preset, gate_en, gate_clr, bias_en, reg_en, n, cnt_rstb,
            ref_lost, locked, prdata[0], pready, pslverr};
    want = {5'd16, 6'd1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 5'd16, 1'b0,
            1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
    if (got !== want) begin
      value_errors++;
      $display("  %s: outputs %b, reset values %b", where, got, want);
    end
  endtask

  // APB accesses
  task automatic apb_read(input logic [4:0] address, output logic [31:0] data);
    @(posedge pclk);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(negedge pclk);
    data = prdata;
    reads++;
    if ($isunknown(prdata) || $isunknown(pready) || $isunknown(pslverr)) begin
      unknowns++;
      phase_unknowns++;
      $display("  read of 0x%02h gives %h %b %b", address, prdata, pready, pslverr);
    end
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic read_all();
    logic [31:0] data;
    for (int i = 0; i <= 5; i++) begin
      apb_read(5'(4 * i), data);
    end
  endtask

  // Registers at their reset values, with the ICP fields from the package
  task automatic expect_registers(input string where);
    logic [31:0] data;
    logic [31:0] want [5];
    want[0] = 32'd0;
    want[1] = 32'd16;
    want[2] = {10'd0, shrike_pkg::BandOffsetReset, shrike_pkg::IcpScaleReset, 2'b00, shrike_pkg::IcpBaseReset};
    want[3] = 32'd16;
    want[4] = 32'd0;
    for (int i = 0; i < 5; i++) begin
      apb_read(5'(4 * i), data);
      if (data !== want[i]) begin
        value_errors++;
        $display("  %s: 0x%02h reads %h, reset value %h", where, 5'(4 * i), data, want[i]);
      end
    end
  endtask

  // Lock from a cleared part
  task automatic lock(input string where);
    gate_held = 1'b0;
    apb_write(5'h00, 32'h0000_0013);
    fork
      wait (locked === 1'b1);
      #40000;
    join_any
    disable fork;
    $display("  %s: locked = %b, gate_en = %b, band = %0d, icp = %0d at %0.1f ns",
             where, locked, gate_en, band, icp, $realtime);
    if (locked !== 1'b1) begin
      value_errors++;
      $display("  %s: no lock within 40 us", where);
    end
    #1000;
  endtask

  // rst_ni falls in lock: gate_en at once, gate_clr and the analog controls
  // only with the delayed reset
  task automatic reset_in_lock(input string where, input real width_ns);
    logic [4:0] band_before;
    logic [5:0] icp_before;
    @(posedge ref_clk);
    #3;
    band_before = band;
    icp_before  = icp;
    rst_n = 1'b0;
    #0.01;
    if (gate_en !== 1'b0 || gate_clr !== 1'b0) begin
      value_errors++;
      $display("  %s: gate_en %b gate_clr %b just after rst_ni fell", where, gate_en, gate_clr);
    end
    gate_held = 1'b1;
    if (width_ns < assert_ns) begin
      #(width_ns - 0.01);
      rst_n = 1'b1;
      #(assert_ns - width_ns - MarginNs);
    end else begin
      #(assert_ns - MarginNs - 0.01);
    end
    if (gate_clr !== 1'b0 || band !== band_before || icp !== icp_before || bias_en !== 1'b1 ||
        preset !== 1'b0) begin
      value_errors++;
      $display("  %s: gate_clr or the analog controls moved before the delayed reset", where);
    end
    #(2 * MarginNs);
    expect_reset({where, ", delayed reset asserted"});
  endtask

  task automatic begin_phase(input string name);
    phase          = name;
    phase_unknowns = 0;
  endtask

  task automatic end_phase();
    $display("phase %-38s unknowns = %0d", phase, phase_unknowns);
  endtask

  initial begin
    rst_n     = 1'b0;
    psel      = 1'b0;
    penable   = 1'b0;
    pwrite    = 1'b0;
    paddr     = '0;
    pwdata    = '0;
    ref_run   = 1'b0;
    fb_run    = 1'b0;
    pclk_run  = 1'b0;
    fb_follow = 1'b0;
    checking  = 1'b1;
    gate_held = 1'b1;

    begin_phase("reset, no clock");
    #200;
    expect_reset("reset, no clock");
    end_phase();

    begin_phase("reset, ref_clk alone");
    ref_run = 1'b1;
    #400;
    ref_run = 1'b0;
    end_phase();

    begin_phase("reset, fb_clk alone");
    fb_run = 1'b1;
    #400;
    fb_run = 1'b0;
    end_phase();

    begin_phase("reset, pclk alone, reads");
    pclk_run = 1'b1;
    read_all();
    expect_registers("reset, pclk alone");
    #100;
    pclk_run = 1'b0;
    expect_reset("reset, after each clock alone");
    end_phase();

    begin_phase("released, no clock");
    #50;
    rst_n = 1'b1;
    #(release_ns + 200);
    end_phase();

    begin_phase("released, pclk alone, reads");
    pclk_run = 1'b1;
    #100;
    read_all();
    expect_registers("released, pclk alone");
    pclk_run = 1'b0;
    #50;
    end_phase();

    begin_phase("released, ref_clk alone");
    ref_run = 1'b1;
    #400;
    ref_run = 1'b0;
    end_phase();

    begin_phase("released, fb_clk alone");
    fb_run = 1'b1;
    #400;
    fb_run = 1'b0;
    #50;
    expect_reset("released, each clock alone");
    end_phase();

    begin_phase("running, search and lock");
    ref_run   = 1'b1;
    pclk_run  = 1'b1;
    fb_run    = 1'b1;
    fb_follow = 1'b1;
    lock("first lock");
    read_all();
    end_phase();

    begin_phase("reset in lock");
    reset_in_lock("reset in lock", 1000.0);
    expect_registers("reset in lock");
    #200;
    end_phase();

    begin_phase("released, off");
    rst_n = 1'b1;
    #(release_ns + 200);
    expect_reset("released after a reset in lock");
    expect_registers("released after a reset in lock");
    end_phase();

    begin_phase("relock");
    lock("relock");
    end_phase();

    begin_phase("8 ns reset pulse in lock");
    reset_in_lock("8 ns reset pulse", PulseNs);
    #(release_ns + 200);
    expect_reset("after the delayed reset released");
    expect_registers("after the delayed reset released");
    end_phase();

    begin_phase("released, running");
    #2000;
    read_all();
    end_phase();

    checking = 1'b0;
    $display("reset_samples = %0d", samples);
    $display("reset_reads = %0d", reads);
    $display("reset_gate_openings = %0d", gate_openings);
    $display("reset_value_errors = %0d", value_errors);
    $display("unknowns = %0d", unknowns + value_errors + gate_openings);
    $finish(0);
  end

endmodule
