// pd_logic: sequencer and counter

`timescale 1ns / 1ps

module pd_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CMP,
    output logic        S0,
    output logic        S1,
    output logic        S2,
    output logic        S3,
    output logic        S4,
    output logic        DONE,
    output logic        ERR,
    output logic        READY,
    output logic [11:0] COUNT
);

  typedef enum logic [3:0] {
    PH_WARM  = 4'd0,  // after reset, until READY
    PH_IDLE  = 4'd1,  // ready, no conversion yet
    PH_RESET = 4'd2,
    PH_GAP1  = 4'd3,
    PH_PRE   = 4'd4,
    PH_GAP2  = 4'd5,
    PH_ELIM  = 4'd6,
    PH_MEAS  = 4'd7,
    PH_DONE  = 4'd8,
    PH_EQ    = 4'd9   // after PRE: charge current in DUMP, X and Y joined
  } phase_t;

  localparam logic [12:0] T_WARM    = 13'd2047;  // last cycle of the 2048 before READY
  localparam logic [12:0] T_RESET   = 13'd63;    // last of RESET's 64 cycles
  localparam logic [12:0] T_ELIM    = 13'd15;    // last of ELIM's 16 cycles
  localparam logic [12:0] T_EQ      = 13'd127;   // last of EQ's 128 cycles, about 8 time constants
  localparam logic [12:0] T_TIMEOUT = 13'd8190;  // last of 8191 cycles in RESET, PRE or MEAS
  localparam logic [11:0] COUNT_MAX = 12'd4095;

  // Switch pattern {S4, S3, S2, S1, S0} of each phase.
  function automatic logic [4:0] pattern(phase_t ph);
    case (ph)
      PH_GAP1, PH_GAP2: pattern = 5'b00000;
      PH_PRE:           pattern = 5'b00111;
      PH_EQ:            pattern = 5'b00110;
      PH_ELIM:          pattern = 5'b10000;
      PH_MEAS:          pattern = 5'b10011;
      default:          pattern = 5'b11110;  // RESET, DONE and the idle phases
    endcase
  endfunction

  // reset release, two flops
  logic [1:0] rst_sync;
  logic       rst_n_s;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n_s = rst_sync[1];

  // PRE's stop, clocked by CMP
  // CMP's rise opens S0 at once, before any clock edge; S1 and S2 stay closed through EQ, so that X and Y
  // settle to one voltage with no current in the switches. arm stays high through EQ and GAP2, so
  // pre_stop clears only in ELIM, where S0 is low anyway.
  logic arm;
  logic pre_stop;

  always_ff @(posedge CMP or negedge arm)
    if (!arm) pre_stop <= 1'b0;
    else      pre_stop <= 1'b1;

  // synchronisers, two flops each
  logic [1:0] cmp_sync, start_sync, stop_sync;
  logic       start_prev;
  logic       cmp_s, stop_s, start_rise;

  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      cmp_sync   <= 2'b00;
      start_sync <= 2'b00;
      stop_sync  <= 2'b00;
      start_prev <= 1'b0;
    end else begin
      cmp_sync   <= {cmp_sync[0], CMP};
      start_sync <= {start_sync[0], START};
      stop_sync  <= {stop_sync[0], pre_stop};
      start_prev <= start_sync[1];
    end

  assign cmp_s      = cmp_sync[1];
  assign stop_s     = stop_sync[1];
  assign start_rise = start_sync[1] & ~start_prev;

  // sequencer
  phase_t      phase, phase_nxt;
  logic [12:0] timer;     // cycles spent in the phase, less one
  logic        low_seen;  // CMP seen low (synchronised) in this phase; used in RESET and MEAS
  logic [11:0] count;
  logic        done_q, err_q, ready_q;
  logic [4:0]  sw_q;      // {S4, S3, S2, S1, S0} as the phase sets them
  logic        timeout, meas_end;

  assign timeout  = (timer == T_TIMEOUT);
  assign meas_end = low_seen && cmp_s;   // a rise of CMP after a low

  always_comb begin
    phase_nxt = phase;
    case (phase)
      PH_WARM:         if (timer == T_WARM) phase_nxt = PH_IDLE;
      PH_IDLE,
      PH_DONE:         if (start_rise) phase_nxt = PH_RESET;
      PH_RESET:        if (low_seen && timer >= T_RESET) phase_nxt = PH_GAP1;
                       else if (timeout)                 phase_nxt = PH_DONE;
      PH_GAP1:         phase_nxt = PH_PRE;
      // CMP's level also ends PRE, should CMP already stand high when PRE arms.
      PH_PRE:          if (stop_s || cmp_s) phase_nxt = PH_EQ;
                       else if (timeout)    phase_nxt = PH_DONE;
      PH_EQ:           if (timer == T_EQ) phase_nxt = PH_GAP2;
      PH_GAP2:         phase_nxt = PH_ELIM;
      PH_ELIM:         if (timer == T_ELIM) phase_nxt = PH_MEAS;
      PH_MEAS:         if (meas_end)     phase_nxt = PH_DONE;
                       else if (timeout) phase_nxt = PH_DONE;
      default:         phase_nxt = PH_WARM;
    endcase
  end

  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      phase    <= PH_WARM;
      timer    <= '0;
      low_seen <= 1'b0;
      count    <= '0;
      done_q   <= 1'b0;
      err_q    <= 1'b0;
      ready_q  <= 1'b0;
      sw_q     <= pattern(PH_WARM);
      arm      <= 1'b0;
    end else begin
      phase <= phase_nxt;
      sw_q  <= pattern(phase_nxt);
      arm   <= (phase_nxt == PH_PRE) || (phase_nxt == PH_EQ) || (phase_nxt == PH_GAP2);

      if (phase_nxt != phase) begin
        timer    <= '0;
        low_seen <= 1'b0;
      end else begin
        if (phase != PH_IDLE && phase != PH_DONE) timer <= timer + 13'd1;
        if (!cmp_s) low_seen <= 1'b1;
      end

      if (phase == PH_WARM && phase_nxt == PH_IDLE) ready_q <= 1'b1;

      if (phase_nxt == PH_RESET && phase != PH_RESET) begin  // a start
        count  <= '0;
        done_q <= 1'b0;
        err_q  <= 1'b0;
      end else if (phase_nxt == PH_DONE && phase != PH_DONE) begin  // an end
        done_q <= 1'b1;
        if (phase != PH_MEAS || !meas_end) begin  // a time-out
          err_q <= 1'b1;
          count <= COUNT_MAX;
        end
      end else if (phase == PH_MEAS && timer != '0 && count != COUNT_MAX) begin
        count <= count + 12'd1;
      end
    end

  // outputs
  assign S0    = sw_q[0] & ~pre_stop;
  assign S1    = sw_q[1];
  assign S2    = sw_q[2];
  assign S3    = sw_q[3];
  assign S4    = sw_q[4];
  assign DONE  = done_q;
  assign ERR   = err_q;
  assign READY = ready_q;
  assign COUNT = count;

endmodule
