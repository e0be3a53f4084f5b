// Start-up search of the modulator's offset trim code.
module cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dout,
  input  logic       pd,
  input  logic       chop,
  output logic [5:0] trim,
  output logic       short,
  output logic       done
);

  localparam logic [12:0] WAIT_LAST  = 13'd63;     // 64 cycles for the loop to settle
  // 8192 cycles hold exactly 128 chopper periods of 64 cycles, so a chopped offset averages out.
  localparam logic [12:0] COUNT_LAST = 13'd8191;   // 8192 cycles counted
  localparam logic [13:0] HALF       = 14'd4096;
  localparam logic [2:0]  LAST_STEP  = 3'd6;

  typedef enum logic [1:0] {
    SETTLE,
    COUNT,
    FINISHED
  } state_t;

  state_t      state;
  logic [2:0]  step;        // 0 to 5 set bits 5 to 0, 6 is the rounding count
  logic [12:0] cycle;
  logic [13:0] ones;
  logic [5:0]  code;        // bits kept so far
  logic [13:0] kept_ones;   // ones counted at code
  logic        kept_valid;  // some bit was kept, so kept_ones belongs to code
  logic [13:0] last_ones;   // ones of the previous step
  logic [5:0]  probe;
  logic [1:0]  pd_sync;
  logic [2:0]  chop_sync;   // two flops, then the state the search runs in
  logic        chop_moved;

  // TRIAL CODE
  // Step s tries code with bit 5 - s set. The rounding count tries code + 1. When no bit was
  // kept, code 1 was counted in the sixth step, so the rounding count tries code 0 instead.
  always_comb begin
    if (step < LAST_STEP)
      probe = code | (6'd1 << (3'd5 - step));
    else if (!kept_valid)
      probe = 6'd0;
    else if (code == 6'd63)
      probe = code;
    else
      probe = code + 6'd1;
  end

  // DISTANCE FROM HALF
  function automatic logic [13:0] distance(input logic [13:0] count);
    distance = (count >= HALF) ? count - HALF : HALF - count;
  endfunction

  // PD SYNCHRONIZER
  // PD comes from outside the clock domain, so it passes two flops before the search sees it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      pd_sync <= '0;
    else
      pd_sync <= {pd_sync[0], pd};
  end

  // CHOP SYNCHRONIZER
  // A trim code holds only in the CHOP state in which it was found, because the trim enters
  // outside the input chopper and ota1's offset between the choppers. Every change of the
  // synchronized CHOP starts the search again, before or after done. The flops clear on reset,
  // so a part that leaves reset with CHOP high starts again at the third falling edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      chop_sync <= '0;
    else
      chop_sync <= {chop_sync[1:0], chop};
  end

  assign chop_moved = chop_sync[2] ^ chop_sync[1];

  // SEARCH
  // DOUT is valid while CLK is low, so every register moves on the falling edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SETTLE;
      step       <= '0;
      cycle      <= '0;
      ones       <= '0;
      code       <= '0;
      kept_ones  <= '0;
      kept_valid <= 1'b0;
      last_ones  <= '0;
      trim       <= 6'd32;
      short      <= 1'b1;
      done       <= 1'b0;
    end else if ((pd_sync[1] && !done) || chop_moved) begin
      // DOUT reads low through a power-down, so a search it breaks starts again once PD falls.
      // A change of CHOP clears done as well, since the code found belongs to the old state.
      state      <= SETTLE;
      step       <= '0;
      cycle      <= '0;
      ones       <= '0;
      code       <= '0;
      kept_ones  <= '0;
      kept_valid <= 1'b0;
      last_ones  <= '0;
      trim       <= 6'd32;
      short      <= 1'b1;
      done       <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          trim <= probe;
          if (cycle == WAIT_LAST) begin
            cycle <= '0;
            ones  <= '0;
            state <= COUNT;
          end else begin
            cycle <= cycle + 13'd1;
          end
        end

        COUNT: begin
          ones  <= ones + {13'd0, dout};
          cycle <= cycle + 13'd1;
          if (cycle == COUNT_LAST) begin
            cycle <= '0;
            if (step < LAST_STEP) begin
              // keep the bit while the loop still reads below half
              if (ones + {13'd0, dout} < HALF) begin
                code       <= probe;
                kept_ones  <= ones + {13'd0, dout};
                kept_valid <= 1'b1;
              end
              last_ones <= ones + {13'd0, dout};
              step      <= step + 3'd1;
              state     <= SETTLE;
            end else begin
              if (!kept_valid)
                trim <= (distance(last_ones) < distance(ones + {13'd0, dout})) ? 6'd1 : 6'd0;
              else if (distance(ones + {13'd0, dout}) < distance(kept_ones))
                trim <= probe;
              else
                trim <= code;
              short <= 1'b0;
              done  <= 1'b1;
              state <= FINISHED;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
