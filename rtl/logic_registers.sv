// Register block of oliphase_logic
module logic_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,

  input  logic        locked,
  input  logic        cal_fail,
  input  logic [2:0]  cause,
  input  logic [3:0]  state,
  input  logic [2:0]  losses,
  input  logic [3:0]  band,
  input  logic [9:0]  code,
  input  logic [15:0] gain,
  input  logic [13:0] kp,
  input  logic [15:0] ki,
  input  logic [15:0] lock_time,
  input  logic [15:0] lock_gain,
  input  logic [8:0]  count,

  output logic        enable,
  output logic        start,
  output logic        band_override,
  output logic        code_override,
  output logic        gain_override,
  output logic        open_loop,
  output logic [1:0]  order,
  output logic        lock_gain_enable,
  output logic        jump_enable,
  output logic [1:0]  dither_select,
  output logic [4:0]  divider,
  output logic        divider_changed,
  output logic [3:0]  band_set,
  output logic [9:0]  code_set,
  output logic [15:0] gain_set,
  output logic [13:0] kp_set,
  output logic [15:0] ki_set
);
  localparam logic [3:0] CONTROL = 4'h0, DIVIDER = 4'h1, STATUS = 4'h2, BAND = 4'h3, CODE = 4'h4,
                         GAIN = 4'h5, KP = 4'h6, KI = 4'h7, BAND_SET = 4'h8, CODE_SET = 4'h9,
                         GAIN_SET = 4'hA, KP_SET = 4'hB, KI_SET = 4'hC, LOCK_TIME = 4'hD,
                         LOCK_GAIN = 4'hE, COUNT = 4'hF;

  logic [11:0] control;
  logic        refused;

  assign enable           = control[0];
  assign band_override    = control[2];
  assign code_override    = control[3];
  assign gain_override    = control[4];
  assign open_loop        = control[5];
  assign order            = control[7:6];
  assign lock_gain_enable = control[8];
  assign jump_enable      = control[9];
  assign dither_select    = control[11:10];

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      control         <= 12'h780;
      start           <= 1'b0;
      divider         <= 5'd16;
      divider_changed <= 1'b0;
      refused         <= 1'b0;
      band_set        <= 4'd8;
      code_set        <= 10'd512;
      gain_set        <= 16'd3277;
      kp_set          <= 14'd860;
      ki_set          <= 16'd1651;
    end else begin
      start           <= 1'b0;
      divider_changed <= 1'b0;
      if (write)
        case (addr)
          CONTROL: begin
            control <= {wdata[11:2], 1'b0, wdata[0]};
            start   <= wdata[1] || (wdata[0] && !control[0]);
          end
          DIVIDER:
            if (wdata >= 16'd8 && wdata <= 16'd16) begin
              divider         <= wdata[4:0];
              divider_changed <= 1'b1;
              refused         <= 1'b0;
            end else begin
              refused <= 1'b1;
            end
          BAND_SET: band_set <= wdata[3:0];
          CODE_SET: code_set <= wdata[9:0];
          GAIN_SET: gain_set <= wdata;
          KP_SET:   kp_set <= wdata[13:0];
          KI_SET:   ki_set <= wdata;
          default: ;
        endcase
    end

  // Reads, one cycle late
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        CONTROL:   rdata <= {4'd0, control};
        DIVIDER:   rdata <= {11'd0, divider};
        STATUS:    rdata <= {3'd0, losses, state, refused, cause, cal_fail, locked};
        BAND:      rdata <= {12'd0, band};
        CODE:      rdata <= {6'd0, code};
        GAIN:      rdata <= gain;
        KP:        rdata <= {2'd0, kp};
        KI:        rdata <= ki;
        BAND_SET:  rdata <= {12'd0, band_set};
        CODE_SET:  rdata <= {6'd0, code_set};
        GAIN_SET:  rdata <= gain_set;
        KP_SET:    rdata <= {2'd0, kp_set};
        KI_SET:    rdata <= ki_set;
        LOCK_TIME: rdata <= lock_time;
        LOCK_GAIN: rdata <= lock_gain;
        COUNT:     rdata <= {7'd0, count};
        default:   rdata <= '0;
      endcase
endmodule
