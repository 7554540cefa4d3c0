// kuio_bank_core testbench

`timescale 1ns/1ps

`ifndef KUIO_TB_CLOCK_LIMIT
`define KUIO_TB_CLOCK_LIMIT 2000
`endif

module kuio_bank_core_tb;

  reg        clk = 1'b0;
  reg        rst_n = 1'b0;
  reg  [3:0] wdata = 4'b0000;
  reg        out_we = 1'b0;
  reg        oe_we = 1'b0;
  reg  [3:0] rx = 4'b0000;
  wire [3:0] pgate;
  wire [3:0] ngate;
  wire [3:0] din;

  integer checks = 0;
  integer errors = 0;
  integer data;
  integer enable;

  kuio_bank_core dut (
      .clk(clk),
      .rst_n(rst_n),
      .wdata(wdata),
      .out_we(out_we),
      .oe_we(oe_we),
      .rx(rx),
      .pgate(pgate),
      .ngate(ngate),
      .din(din)
  );

  // run a 10 ns clock
  always #5 clk = ~clk;

  // compare one output word
  task expect4(input [255:0] what, input [3:0] seen, input [3:0] wanted);
    begin
      checks = checks + 1;
      if (seen !== wanted) begin
        errors = errors + 1;
        $display("tb: FAIL %0s: got %b, expected %b at %0t", what, seen, wanted, $realtime);
      end
    end
  endtask

  // compare both gate drives with the decode of data and enable
  task expect_gates(input [3:0] data_bits, input [3:0] enable_bits);
    begin
      expect4("pgate", pgate, ~(data_bits & enable_bits));
      expect4("ngate", ngate, ~(data_bits | ~enable_bits));
    end
  endtask

  // write one register through wdata, changing inputs away from the rising edge
  task write_register(input is_enable, input [3:0] value);
    begin
      @(negedge clk);
      wdata = value;
      out_we = !is_enable;
      oe_we = is_enable;
      @(negedge clk);
      out_we = 1'b0;
      oe_we = 1'b0;
      wdata = ~value;
    end
  endtask

  // write one register midway between the edges, so that only a rising edge can load it
  task write_between_edges(input is_enable, input [3:0] value);
    begin
      @(negedge clk);
      #2.5;
      wdata = value;
      out_we = !is_enable;
      oe_we = is_enable;
      @(posedge clk);
      #2.5;
      out_we = 1'b0;
      oe_we = 1'b0;
      wdata = ~value;
    end
  endtask

  initial begin
    $display("tb: kuio_bank_core testbench started");
    $timeformat(-9, 1, " ns", 0);

    // hold reset over several clocks with every input moving
    rx = 4'b1111;
    wdata = 4'b1111;
    out_we = 1'b1;
    oe_we = 1'b1;
    repeat (3) @(negedge clk);
    expect_gates(4'b0000, 4'b0000);
    expect4("pgate in reset", pgate, 4'b1111);
    expect4("ngate in reset", ngate, 4'b0000);
    expect4("din in reset", din, 4'b0000);
    $display("tb: reset state checked (%0d checks)", checks);

    // release reset with the write strobes low
    out_we = 1'b0;
    oe_we = 1'b0;
    rx = 4'b0000;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    expect_gates(4'b0000, 4'b0000);

    // sweep every data and enable word, so each bit sees all four OE and A states
    for (enable = 0; enable < 16; enable = enable + 1) begin
      write_register(1'b1, enable[3:0]);
      for (data = 0; data < 16; data = data + 1) begin
        write_register(1'b0, data[3:0]);
        expect_gates(data[3:0], enable[3:0]);
      end
    end
    $display("tb: decode of all OE and A combinations checked (%0d checks)", checks);

    // hold both registers while the strobes are low
    write_register(1'b1, 4'b0110);
    write_register(1'b0, 4'b0101);
    @(negedge clk);
    wdata = 4'b1001;
    repeat (3) @(negedge clk);
    expect_gates(4'b0101, 4'b0110);
    $display("tb: register hold checked (%0d checks)", checks);

    // change rx after a rising edge and find it on din after exactly two more
    @(posedge clk);
    #1 rx = 4'b1010;
    @(posedge clk);
    #1 expect4("din one edge after rx", din, 4'b0000);
    @(posedge clk);
    #1 expect4("din two edges after rx", din, 4'b1010);
    #1 rx = 4'b0101;
    @(posedge clk);
    #1 expect4("din one edge after second rx", din, 4'b1010);
    @(posedge clk);
    #1 expect4("din two edges after second rx", din, 4'b0101);
    $display("tb: synchroniser latency of two cycles checked (%0d checks)", checks);

    // reset asynchronously between clock edges
    write_register(1'b1, 4'b1111);
    write_register(1'b0, 4'b1111);
    expect_gates(4'b1111, 4'b1111);
    #2 rst_n = 1'b0;
    #1 expect_gates(4'b0000, 4'b0000);
    expect4("din after asynchronous reset", din, 4'b0000);
    $display("tb: asynchronous reset checked (%0d checks)", checks);

    // release reset with rx held low
    @(negedge clk);
    rx = 4'b0000;
    @(negedge clk);
    rst_n = 1'b1;

    // check din for two clocks
    @(negedge clk);
    expect4("din one clock after reset", din, 4'b0000);
    @(negedge clk);
    expect4("din two clocks after reset", din, 4'b0000);
    $display("tb: din after reset with rx low checked (%0d checks)", checks);

    // enable every bit without a data write
    write_register(1'b1, 4'b1111);
    expect4("pgate driving low after reset", pgate, 4'b1111);
    expect4("ngate driving low after reset", ngate, 4'b1111);
    $display("tb: enable after reset without a data write checked (%0d checks)", checks);

    // write both registers between the edges
    write_between_edges(1'b0, 4'b0110);
    expect_gates(4'b0110, 4'b1111);
    write_between_edges(1'b1, 4'b0101);
    expect_gates(4'b0110, 4'b0101);
    $display("tb: register loads at the rising edge checked (%0d checks)", checks);

    // move rx between the edges
    @(negedge clk);
    #2.5 rx = 4'b1100;
    @(posedge clk);
    #2.5 expect4("din one edge after rx 1100", din, 4'b0000);
    @(posedge clk);
    #2.5 expect4("din two edges after rx 1100", din, 4'b1100);
    @(negedge clk);
    #2.5 rx = 4'b0011;
    @(posedge clk);
    #2.5 expect4("din one edge after rx 0011", din, 4'b1100);
    @(posedge clk);
    #2.5 expect4("din two edges after rx 0011", din, 4'b0011);
    $display("tb: synchroniser loads at the rising edge checked (%0d checks)", checks);

    if (errors == 0) begin
      $display("tb: PASS %0d checks", checks);
      $finish;
    end else begin
      $display("tb: FAIL %0d of %0d checks", errors, checks);
      $fatal(1, "kuio_bank_core testbench failed");
    end
  end

  // stop a hung run after a fixed number of clocks
  initial begin
    repeat (`KUIO_TB_CLOCK_LIMIT) @(posedge clk);
    $fatal(1, "tb: FAIL stopped after %0d clocks", `KUIO_TB_CLOCK_LIMIT);
  end

endmodule
