// Trim code search
module trim_search #(
    parameter int SW = 12
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          bad,
    input  logic [SW-1:0] settle,
    output logic [4:0]    code,
    output logic [4:0]    pins,
    output logic          done
);

  localparam logic [4:0] CODE_NOMINAL = 5'd16;
  localparam logic [4:0] CODE_SAFE = 5'd0;
  localparam int LOW_TOP = trim_table_pkg::LOW_TOP;

  typedef enum logic [1:0] {IDLE, LOW, SAFE, TRIAL} state_t;

  // reset synchroniser
  logic rs1, rs2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rs2, rs1} <= 2'b00;
    else        {rs2, rs1} <= {rs1, 1'b1};

  // bad synchroniser
  logic bs1, bs2;
  always_ff @(posedge clk or negedge rs2)
    if (!rs2) {bs2, bs1} <= 2'b00;
    else      {bs2, bs1} <= {bs1, bad};

  state_t      state;
  logic [4:0]  mask, result;
  logic [SW:0] cnt;
  logic        start_q;

  // Each phase lasts settle + 2 clocks, so that bad as it stood settle clocks
  // after the code change reaches bs2 at the decision edge.
  wire [SW:0] wait_load = {1'b0, settle} + 1'b1;
  wire        kept = !bs2;
  wire [4:0]  found = kept ? (result | mask) : result;

  always_ff @(posedge clk or negedge rs2)
    if (!rs2) begin
      state   <= IDLE;
      mask    <= 5'b0;
      result  <= 5'b0;
      cnt     <= '0;
      code    <= CODE_NOMINAL;
      done    <= 1'b0;
      start_q <= 1'b0;
    end else begin
      start_q <= start;
      case (state)
        IDLE:
          if (start && !start_q) begin
            state  <= LOW;
            mask   <= 5'b10000;
            result <= 5'b0;
            code   <= CODE_SAFE;
            cnt    <= wait_load;
            done   <= 1'b0;
          end
        // lowest codes upward
        // Code 0's rising threshold lies above the falling ones of codes below
        // LOW_TOP, so a BAD set by a trial would not clear there when the answer
        // is LOW_TOP or less (logic/trim_table_pkg.sv, from the ratio table):
        // those codes are tried first, in order, and the first BAD = 1 is the answer.
        // start held high keeps code 0 applied.
        LOW:
          if (start) cnt <= wait_load;
          else if (cnt != 0) cnt <= cnt - 1'b1;
          else if (bs2) begin
            state <= IDLE;
            done  <= 1'b1;
          end else if (code == LOW_TOP[4:0]) begin
            state <= SAFE;
            code  <= CODE_SAFE;
            cnt   <= wait_load;
          end else begin
            code <= code + 1'b1;
            cnt  <= wait_load;
          end
        // safe code, BAD back to 0
        SAFE:
          if (cnt != 0) cnt <= cnt - 1'b1;
          else begin
            state <= TRIAL;
            code  <= (result | mask) - 1'b1;
            cnt   <= wait_load;
          end
        // successive approximation
        // The trial code is t = (result | mask) - 1: BAD = 0 there puts the
        // threshold of t below VDD, so the answer lies above t.
        TRIAL:
          if (cnt != 0) cnt <= cnt - 1'b1;
          else begin
            result <= found;
            if (mask[0]) begin
              state <= IDLE;
              code  <= found;
              done  <= 1'b1;
            end else begin
              state <= SAFE;
              mask  <= mask >> 1;
              code  <= CODE_SAFE;
              cnt   <= wait_load;
            end
          end
        default: state <= IDLE;
      endcase
    end

  // TRIM pins, bit 4 inverted
  assign pins = code ^ 5'b10000;

endmodule
