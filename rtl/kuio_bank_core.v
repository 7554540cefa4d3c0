// GPIO bank core logic

`timescale 1ns/1ps

module kuio_bank_core (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] wdata,
    input  wire       out_we,
    input  wire       oe_we,
    input  wire [3:0] rx,
    output wire [3:0] pgate,
    output wire [3:0] ngate,
    output wire [3:0] din
);

  genvar i;

  generate
    for (i = 0; i < 4; i = i + 1) begin : g_bit
      reg  data_q;
      reg  enable_q;
      reg  [1:0] sync_q;
      wire enable_n;
      wire rx_buffered;

      // load the output and enable registers
      always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          data_q   <= 1'b0;
          enable_q <= 1'b0;
        end else begin
          if (out_we) data_q <= wdata[i];
          if (oe_we) enable_q <= wdata[i];
        end
      end

      // decode the gate drives; reset leaves both driver devices off
      sg13g2_inv_1 u_enable_inv (
          .A(enable_q),
          .Y(enable_n)
      );

      kuio_pre_nand2 u_pgate (
          .A(data_q),
          .B(enable_q),
          .Y(pgate[i])
      );

      kuio_pre_nor2 u_ngate (
          .A(data_q),
          .B(enable_n),
          .Y(ngate[i])
      );

      // pass the pad input straight on; kuio_rxbuf_x4 takes this place once drawn
      assign rx_buffered = rx[i];

      // synchronise the input in two flops
      always @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync_q <= 2'b00;
        else sync_q <= {sync_q[0], rx_buffered};
      end

      assign din[i] = sync_q[1];
    end
  endgenerate

endmodule
