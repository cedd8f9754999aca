// Production-test frequency counter that counts VCO edges over a window of tester clock cycles.
module counter (
  input  logic        tclk,   // tester clock, 1 MHz
  input  logic        lclk,   // VCO output after the level shifter
  input  logic        test,   // high enables, low resets both domains
  input  logic [2:0]  win,    // window code, 16 << win tester cycles, at most 256
  input  logic [13:0] lo,
  input  logic [13:0] hi,
  output logic        pass,
  output logic        done,
  output logic [13:0] count
);

  localparam logic [8:0] TIMEOUT = 9'd16;  // tester cycles a flag may be late
  localparam logic [13:0] FULL = 14'h3fff;

  typedef enum logic [1:0] {WAIT_READY, WINDOW, WAIT_DONE, FINISHED} state_t;

  // TESTER DOMAIN RESET
  logic tclk_reset_meta, tclk_reset_n;

  always_ff @(posedge tclk or negedge test)
    if (!test) {tclk_reset_n, tclk_reset_meta} <= 2'b00;
    else       {tclk_reset_n, tclk_reset_meta} <= {tclk_reset_meta, 1'b1};

  // VCO DOMAIN RESET
  // The VCO domain leaves reset on lclk edges alone, so a stopped VCO keeps it in reset and
  // never returns the ready flag.
  logic lclk_reset_meta, lclk_reset_n;

  always_ff @(posedge lclk or negedge test)
    if (!test) {lclk_reset_n, lclk_reset_meta} <= 2'b00;
    else       {lclk_reset_n, lclk_reset_meta} <= {lclk_reset_meta, 1'b1};

  // WINDOW INTO THE VCO DOMAIN
  logic window, window_meta, window_sync;

  always_ff @(posedge lclk or negedge test)
    if (!test) {window_sync, window_meta} <= 2'b00;
    else       {window_sync, window_meta} <= {window_meta, window};

  // VCO DOMAIN
  logic        window_last;
  logic        ready, finished, full;
  logic [13:0] edges;

  always_ff @(posedge lclk or negedge test)
    if (!test) begin
      window_last <= 1'b0;
      ready       <= 1'b0;
      finished    <= 1'b0;
      full        <= 1'b0;
      edges       <= '0;
    end else if (lclk_reset_n) begin
      window_last <= window_sync;
      ready       <= 1'b1;

      if (window_sync && !finished) begin
        if (edges == FULL) full <= 1'b1;
        else               edges <= edges + 14'd1;
      end

      if (window_last && !window_sync) finished <= 1'b1;
    end

  // FLAGS INTO THE TESTER DOMAIN
  logic ready_meta, ready_sync, finished_meta, finished_sync;

  always_ff @(posedge tclk or negedge test)
    if (!test) {ready_sync, ready_meta, finished_sync, finished_meta} <= 4'b0000;
    else       {ready_sync, ready_meta, finished_sync, finished_meta} <= {ready_meta, ready, finished_meta, finished};

  // SEQUENCE
  state_t state;
  logic [8:0] timer;
  logic [8:0] length;

  always_comb
    case (win)
      3'd0:    length = 9'd16;
      3'd1:    length = 9'd32;
      3'd2:    length = 9'd64;
      3'd3:    length = 9'd128;
      default: length = 9'd256;
    endcase

  // The count and the overflow flag are static once the finished flag has crossed, so they are
  // taken into this domain without a synchronizer.
  always_ff @(posedge tclk or negedge test)
    if (!test) begin
      state  <= WAIT_READY;
      timer  <= '0;
      window <= 1'b0;
      done   <= 1'b0;
      pass   <= 1'b0;
      count  <= '0;
    end else if (tclk_reset_n) begin
      case (state)
        WAIT_READY:
          if (ready_sync) begin
            state  <= WINDOW;
            timer  <= length - 9'd1;
            window <= 1'b1;
          end else if (timer == TIMEOUT - 9'd1) begin
            state <= FINISHED;
            done  <= 1'b1;
          end else begin
            timer <= timer + 9'd1;
          end

        WINDOW:
          if (timer == '0) begin
            state  <= WAIT_DONE;
            window <= 1'b0;
          end else begin
            timer <= timer - 9'd1;
          end

        WAIT_DONE:
          if (finished_sync) begin
            state <= FINISHED;
            done  <= 1'b1;
            count <= edges;
            pass  <= !full && edges >= lo && edges <= hi;
          end else if (timer == TIMEOUT - 9'd1) begin
            state <= FINISHED;
            done  <= 1'b1;
          end else begin
            timer <= timer + 9'd1;
          end

        default: ;
      endcase
    end

endmodule
