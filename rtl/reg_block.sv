// Register block on the reference clock, with shadows of the word-clock counts.
module reg_block (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_wr,
  input  logic        reg_rd,
  input  logic [7:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] reg_wdata,     // bits 15:14 belong to no field
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] reg_rdata,

  // CTRL
  output logic        start,
  output logic        prbs31,
  output logic        scan_start,              // one cycle
  output logic        fd_keep,
  output logic        soft_reset,              // one cycle
  output logic [3:0]  slip,

  // BAND, CENTRE, DAC, SCAN_CFG
  output logic [3:0]  band_override,
  output logic        range_override,          // low range when the override is enabled
  output logic        band_override_enable,
  output logic [4:0]  centre_override,
  output logic        centre_override_enable,
  output logic [4:0]  dac_magnitude,
  output logic        dac_sign,
  input  logic        lock_lost,
  output logic [5:0]  scan_first,
  output logic [5:0]  scan_last,
  output logic [3:0]  scan_step,
  output logic [11:0] scan_dwell,

  // ERRORS, BITS
  output logic        clear_toggle,
  input  logic        counts_valid,
  input  logic        counts_clear_seen,
  input  logic [31:0] counts_errors,
  input  logic [31:0] counts_bits,
  input  logic        pattern_clean,

  // STATUS
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        fail,
  input  logic [2:0]  fail_cause,
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic        scan_aborted,
  input  logic [10:0] last_count,
  input  logic [3:0]  band_found,
  input  logic        range_found,
  input  logic        band_no_spare,
  input  logic [4:0]  centre_found,
  input  logic [5:0]  left_code,
  input  logic        left_reached,
  input  logic        left_ran_out,
  input  logic [5:0]  right_code,
  input  logic        right_reached,
  input  logic        right_ran_out,
  output logic [4:0]  scan_index,
  input  logic [15:0] scan_count
);

  localparam logic [7:0] ADDR_CTRL       = 8'h00;
  localparam logic [7:0] ADDR_STATUS     = 8'h04;
  localparam logic [7:0] ADDR_BAND       = 8'h08;
  localparam logic [7:0] ADDR_CENTRE     = 8'h0C;
  localparam logic [7:0] ADDR_DAC        = 8'h10;
  localparam logic [7:0] ADDR_ERRORS     = 8'h14;
  localparam logic [7:0] ADDR_BITS       = 8'h18;
  localparam logic [7:0] ADDR_SCAN_CFG   = 8'h1C;
  localparam logic [7:0] ADDR_SCAN_EDGES = 8'h20;

  logic [31:0] errors;
  logic [31:0] bits;
  logic        scan_area;
  logic [31:0] read_value;

  // WRITES
  // Inputs are only looked at under reg_wr, so an unknown bus leaves every register at its reset value.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start                  <= 1'b0;
      prbs31                 <= 1'b0;
      scan_start             <= 1'b0;
      fd_keep                <= 1'b0;
      soft_reset             <= 1'b0;
      slip                   <= '0;
      band_override          <= '0;
      range_override         <= 1'b0;
      band_override_enable   <= 1'b0;
      centre_override        <= '0;
      centre_override_enable <= 1'b0;
      dac_magnitude          <= '0;
      dac_sign               <= 1'b0;
      scan_first             <= '0;
      scan_last              <= '0;
      scan_step              <= '0;
      scan_dwell             <= '0;
      clear_toggle           <= 1'b0;
    end else begin
      scan_start <= 1'b0;
      soft_reset <= 1'b0;

      if (reg_wr) begin
        case (reg_addr)
          ADDR_CTRL: begin
            start      <= reg_wdata[0];
            prbs31     <= reg_wdata[1];
            scan_start <= reg_wdata[2];
            fd_keep    <= reg_wdata[3];
            soft_reset <= reg_wdata[4];
            slip       <= reg_wdata[11:8];
          end
          ADDR_BAND: begin
            band_override        <= reg_wdata[7:4];
            range_override       <= reg_wdata[13];
            band_override_enable <= reg_wdata[8];
          end
          ADDR_CENTRE: begin
            centre_override        <= reg_wdata[12:8];
            centre_override_enable <= reg_wdata[16];
          end
          ADDR_DAC: begin
            dac_magnitude <= reg_wdata[4:0];
            dac_sign      <= reg_wdata[5];
          end
          ADDR_ERRORS:
            clear_toggle <= ~clear_toggle;
          ADDR_SCAN_CFG: begin
            scan_first <= reg_wdata[5:0];
            scan_last  <= reg_wdata[13:8];
            scan_step  <= reg_wdata[19:16];
            scan_dwell <= reg_wdata[31:20];
          end
          default: ;
        endcase
      end

      // A loss of lock wins over a DAC write in the same cycle.
      if (lock_lost) begin
        dac_magnitude <= '0;
        dac_sign      <= 1'b0;
      end
    end

  // COUNT SHADOWS
  // A clear zeroes the shadows at once. Snapshots taken before the word clock saw the clear carry the old
  // clear_seen and are dropped.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors <= '0;
      bits   <= '0;
    end else if (reg_wr && reg_addr == ADDR_ERRORS) begin
      errors <= '0;
      bits   <= '0;
    end else if (counts_valid && counts_clear_seen == clear_toggle) begin
      errors <= counts_errors;
      bits   <= counts_bits;
    end

  // READS
  assign scan_area  = (reg_addr[7:6] == 2'b01 || reg_addr[7:6] == 2'b10) && reg_addr[1:0] == 2'b00;
  assign scan_index = {~reg_addr[6], reg_addr[5:2]};

  always_comb begin
    read_value = '0;
    if (scan_area) begin
      read_value[15:0] = scan_count;
    end else begin
      case (reg_addr)
        ADDR_CTRL: begin
          read_value[0]    = start;
          read_value[1]    = prbs31;
          read_value[3]    = fd_keep;
          read_value[11:8] = slip;
        end
        ADDR_STATUS: begin
          read_value[2:0]   = state;
          read_value[3]     = locked;
          read_value[4]     = fail;
          read_value[7:5]   = fail_cause;
          read_value[8]     = scan_busy;
          read_value[9]     = scan_done;
          read_value[10]    = scan_aborted;
          read_value[11]    = pattern_clean;
          read_value[26:16] = last_count;
        end
        ADDR_BAND: begin
          read_value[3:0] = band_found;
          read_value[7:4] = band_override;
          read_value[8]   = band_override_enable;
          read_value[12]  = range_found;
          read_value[13]  = range_override;
          read_value[14]  = band_no_spare;
        end
        ADDR_CENTRE: begin
          read_value[4:0]  = centre_found;
          read_value[12:8] = centre_override;
          read_value[16]   = centre_override_enable;
        end
        ADDR_DAC: begin
          read_value[4:0] = dac_magnitude;
          read_value[5]   = dac_sign;
        end
        ADDR_ERRORS:
          read_value = errors;
        ADDR_BITS:
          read_value = bits;
        ADDR_SCAN_CFG: begin
          read_value[5:0]   = scan_first;
          read_value[13:8]  = scan_last;
          read_value[19:16] = scan_step;
          read_value[31:20] = scan_dwell;
        end
        ADDR_SCAN_EDGES: begin
          read_value[5:0]  = left_code;
          read_value[6]    = left_reached;
          read_value[7]    = left_ran_out;
          read_value[13:8] = right_code;
          read_value[14]   = right_reached;
          read_value[15]   = right_ran_out;
        end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      reg_rdata <= '0;
    else if (reg_rd) reg_rdata <= read_value;

endmodule
