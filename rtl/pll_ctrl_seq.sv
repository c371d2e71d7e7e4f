// Start-up sequencer, gear ladder and band moves.
module pll_ctrl_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ctrl_written,    // CTRL was written on the last edge
    input  logic       ratio_moved,     // with a new ratio while enabled
    input  logic       preset,
    input  logic       hop_enable,
    input  logic [2:0] first_rung,
    input  logic [1:0] ratio_select,
    input  logic [7:0] wake_cycles,
    input  logic [7:0] band_preset,
    input  logic [4:0] track_preset,
    input  logic       lead,
    input  logic [7:0] advance,         // divided edges in the last reference cycle
    input  logic       slip,
    input  logic       locked,
    input  logic [7:0] level,           // integer part of the integral word
    input  logic       block_end,
    input  logic       block_upper,     // block mean at or above mid-code
    input  logic       mean_valid,
    input  logic       step_valid,
    input  logic       scaled,          // the hop's re-centring follows the step
    input  logic       crossing_up,     // the last move went to band + 1
    input  logic       near_low,
    input  logic       near_high,

    output logic       start,
    output logic       from_presets,    // the start takes the presets
    output logic       bias_en,
    output logic [5:0] band,
    output logic [4:0] units,           // set units of the tracking word
    output logic [15:0] track,          // tracking word, unit k set when bit k is high
    output logic       cal_fail,
    output logic [2:0] state,
    output logic [1:0] hops,
    output logic [1:0] align_move,      // {one later, one earlier}, toggled once for a move
    output logic [2:0] filter_gear,     // 0 to 3 ladder rungs, 4 tracking, 5 to 7 frequency loop
    output logic       decision,        // lead of the filter
    output logic       hold_integral,
    output logic       hold_proportional,
    output logic       load,
    output logic [2:0] load_select,     // preset code, mid-code, hop up, hop down, mean before the move
    output logic       run,
    output logic       average,         // word enters the rung mean
    output logic       window_end,      // rung mean restarts
    output logic       step_down,       // integral takes the rung mean
    output logic       judging,         // lock windows run
    output logic       hopping,
    output logic       averaging,
    output logic       move,
    output logic       move_up,         // the move sets a unit, or goes to band + 1
    output logic       move_word,       // the move is one of the tracking word
    output logic       learn
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] WAKE    = 3'd1;
  localparam logic [2:0] LADDER  = 3'd2;
  localparam logic [2:0] TRACK   = 3'd3;
  localparam logic [2:0] SEARCH  = 3'd4;
  localparam logic [2:0] FREQ    = 3'd5;
  localparam logic [2:0] ALIGN   = 3'd6;
  localparam logic [2:0] MEASURE = 3'd7;

  localparam logic [2:0] LOAD_PRESET = 3'd0;
  localparam logic [2:0] LOAD_MID    = 3'd1;
  localparam logic [2:0] LOAD_UP     = 3'd2;
  localparam logic [2:0] LOAD_DOWN   = 3'd3;
  localparam logic [2:0] LOAD_BACK   = 3'd4;

  localparam logic [2:0] GEAR_LAST  = 3'd3;
  localparam logic [7:0] WINDOW_END = 8'd63;

  // Window guard over the last 32 cycles
  localparam logic [5:0] LEADS_MIN   = 6'd8;
  localparam logic [5:0] LEADS_MAX   = 6'd24;
  localparam logic [4:0] CHANGES_MIN = 5'd4;
  localparam logic [1:0] MISSES_MAX  = 2'd3;   // the fourth failed window at rung 1 ends the start

  // Bias wait of a cold start, at most 256
  localparam int COLD_WAKE_CYCLES = 64;
  localparam logic [7:0] COLD_WAKE_LAST = 8'(COLD_WAKE_CYCLES - 1);

  // Band search: settling, then 64 cycles of divided edges
  localparam logic [7:0] COUNT_FIRST    = 8'd8;
  localparam logic [7:0] COUNT_LAST     = 8'd71;
  localparam logic [8:0] EDGES_TARGET   = 9'd64;

  // Frequency loop
  localparam logic [7:0] FORCE_HIGH_LAST = 8'd31;    // code 255 first, then code 0
  localparam logic [7:0] ENGAGE_LAST     = 8'd255;
  localparam logic [7:0] FIRST_GEAR_LAST  = 8'd31;
  localparam logic [7:0] RAIL_CHECK       = 8'd33;   // after the 32nd step of the first gear, a cycle late
  localparam logic signed [5:0] RAIL_ERROR = 6'sd4;
  localparam logic [7:0] SECOND_GEAR_LAST = 8'd79;
  localparam logic [7:0] SLIDE_LAST       = 8'd143;
  localparam logic [1:0] RETRIES_MAX     = 2'd2;

  // Alignment
  localparam logic [7:0] ALIGN_READ  = 8'd5;
  localparam logic [3:0] ALIGN_LIMIT = 4'd15;

  localparam logic [4:0] UNITS_MIDDLE = 5'd8;
  localparam logic [4:0] UNITS_MAX    = 5'd16;

  logic [7:0] count;
  logic [7:0] wake_last;
  logic [5:0] band_start;
  logic [2:0] gear_start;
  logic       lead_q;           // decision of the last edge
  logic       lead_before;      // and of the edge before it
  logic [5:0] leads;
  logic [4:0] changes;
  logic [5:0] window_leads;
  logic [4:0] window_changes;
  logic       balanced;
  logic       slipped;          // a slip in this window so far
  logic       passed;
  logic       relocking;        // ladder after a loss of lock
  logic [1:0] misses;           // failed windows in a row at rung 1
  logic [2:0] gear;             // 0 to 3 ladder rungs, 4 tracking

  logic       cold;             // start without preset
  logic [2:0] bit_index;
  logic [8:0] edges;
  logic [8:0] edges_next;
  logic       faster;
  logic [5:0] band_decided;
  logic [1:0] retries;
  logic       engaged;
  logic [5:0] error;            // divided minus reference edges, two's complement
  logic [5:0] error_next;
  logic [6:0] error_sum;
  logic [1:0] delta;
  logic       error_high;
  logic       fll_start;
  logic [3:0] align_steps;
  logic       align_first;
  logic       align_later;
  logic       seen_early;
  logic       later_now;
  logic       seen_now;
  logic       aligned;
  logic       measure_pending;
  logic       learn_pending;
  logic       toward_up;
  logic       probe;            // frequency loop after the unit move of a step measurement
  logic       entry_gear;       // rung 2 after alignment, else rung 1
  logic       railed;
  logic       runaway;
  logic       fll_check;
  logic       fll_good;
  logic       fll_timeout;
  logic       fll_return;
  logic       hop_now;
  logic       relock;
  logic       search_again;
  logic       fll_retry;
  logic       go;
  logic       word_room;        // the word can move towards the hop
  logic [4:0] units_next;
  logic [1:0] measured;         // MEASURE on the last two edges

  // Every write of CTRL with enable set starts again, and the bias stays up if
  // it was. A new ratio makes it a cold start, because the presets belong to
  // the old one.
  assign start        = enable && ctrl_written;
  assign from_presets = preset && !ratio_moved;

  // Bands above 63 saturate rather than wrap
  assign band_start = band_preset > 8'd63 ? 6'd63 : band_preset[5:0];

  // A wait of 0 runs as 1
  assign wake_last = !cold ? (wake_cycles == 8'd0 ? 8'd0 : wake_cycles - 8'd1) : COLD_WAKE_LAST;

  // A preset start never enters tracking directly, so field values above 4
  // give the last rung.
  always_comb
    case (first_rung)
      3'd0, 3'd1: gear_start = 3'd0;
      3'd2:       gear_start = 3'd1;
      3'd3:       gear_start = 3'd2;
      default:    gear_start = 3'd3;
    endcase

  // WINDOW GUARD
  // A settled rung limit-cycles about four leads and four lags. A rung still
  // slewing through zero can meet the lead count alone and would hand over a
  // wrong mean, so the sign changes must pass as well. The first cycle of the
  // range only sets the previous decision. lead arrives only half a cycle
  // before the edge, so the sequencer reads it a cycle late, from lead_q, and
  // the window holds the 32 decisions up to the last edge.
  assign window_leads   = leads + {5'd0, lead_q};
  assign window_changes = changes + {4'd0, lead_q != lead_before && count[4:0] != 5'd0};
  assign balanced = window_leads >= LEADS_MIN && window_leads <= LEADS_MAX && window_changes >= CHANGES_MIN;

  // A window that saw a slip fails whatever its leads, because a frequency
  // error of a few percent makes lead sample a beat that passes the guard.
  assign passed = balanced && !slipped && !slip;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lead_q      <= 1'b0;
      lead_before <= 1'b0;
      leads       <= '0;
      changes     <= '0;
      slipped     <= 1'b0;
    end else begin
      lead_q      <= lead;
      lead_before <= lead_q;
      slipped     <= go && state == LADDER && !window_end && (slipped || slip);
      if (average && !window_end) begin
        leads   <= window_leads;
        changes <= window_changes;
      end else begin
        leads   <= '0;
        changes <= '0;
      end
    end

  // BAND SEARCH
  // Setting a bank bit switches capacitance in, so a trial band that still
  // runs faster than the target keeps its bit.
  assign edges_next   = edges + {1'b0, advance};
  assign faster       = edges_next > EDGES_TARGET;
  assign band_decided = faster ? band : band & ~(6'd1 << bit_index);

  // FREQUENCY LOOP
  // The count difference is a phase error quantised to one reference period.
  // Until it first moves the code is forced to one end, and the first move
  // sets the threshold that the sliding gears then hold.
  assign delta      = advance > 8'd3 ? 2'd3 : advance[1:0];
  assign error_sum  = {error[5], error} + {5'd0, delta} - 7'd1;
  always_comb
    case (error_sum[6:5])
      2'b01:   error_next = 6'd31;
      2'b10:   error_next = 6'd32;     // -32
      default: error_next = error_sum[5:0];
    endcase
  assign error_high = !error[5] && error != 6'd0;
  assign fll_start  = state == SEARCH && count == COUNT_LAST && bit_index == 3'd0;
  assign railed     = level == 8'd0 || level == 8'hff;
  assign fll_check  = state == FREQ && engaged && (count == SLIDE_LAST || count == RAIL_CHECK && runaway);
  assign fll_good   = !railed && (error == 6'd0 || error == 6'd1);
  assign fll_timeout = state == FREQ && !engaged && error == 6'd0 && count == ENGAGE_LAST;

  // A word that reaches a rail in the first gear can still be slewing
  // towards a code near it, because a small frequency error takes tens of
  // cycles to move the count. The attempt is therefore cut short there only
  // when the count has also run 4 or more past the threshold, which takes a
  // frequency error of about 12 %. Other rails are judged after the last gear.
  assign runaway = level == 8'd0 && $signed(error) >= RAIL_ERROR || level == 8'hff && $signed(error) <= -RAIL_ERROR;

  // ALIGNMENT
  // The first reading picks the direction. Divider modulus N - 1 for one
  // cycle moves the divided edge one output period earlier, N + 1 later. At
  // N = 8 there is no modulus 7, so a late edge goes round the period.
  assign later_now = align_first ? lead_q || ratio_select == 2'd0 : align_later;
  assign seen_now  = seen_early || lead_q;
  assign aligned   = later_now ? seen_now && !lead_q : lead_q;

  // WORD MOVES
  // The step measurement moves the word one unit towards the side of the
  // target, or inwards from an end. No step is known yet, so the frequency
  // loop finds the code again, and if it cannot the loop returns to the word
  // it left with the mean measured there. A hop at an end of the word falls
  // back to a band of the binary bank.
  assign toward_up = units == UNITS_MAX ? 1'b0 : units == 5'd0 ? 1'b1 : !block_upper;
  assign word_room = near_low ? units != UNITS_MAX : units != 5'd0;
  assign hop_now   = state == TRACK && hop_enable && step_valid && scaled
                  && (near_low && (units != UNITS_MAX || band != 6'd63) || near_high && (units != 5'd0 || band != 6'd0));
  // A slip in tracking starts the ladder again whether or not locked has
  // risen, so that a loop left with a frequency error cannot sit there with
  // no status. In the ladder a slip fails the window instead.
  assign relock    = slip && (state == TRACK || state == MEASURE || state == LADDER && locked);
  assign go        = enable && !start && !relock;

  // A relock whose rung 1 fails four windows goes back to the band search
  // rather than raising cal_fail, because the band may no longer hold the
  // target.
  assign search_again = go && state == LADDER && window_end && !passed && gear == 3'd0 && misses == MISSES_MAX
                     && relocking;
  assign fll_retry = fll_check && !probe && retries != RETRIES_MAX
                  && (level == 8'd0 && band != 6'd63 || level == 8'hff && band != 6'd0);
  assign fll_return = probe && (fll_check && !fll_good || fll_timeout);

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      bias_en         <= 1'b0;
      band            <= '0;
      cal_fail        <= 1'b0;
      count           <= '0;
      gear            <= '0;
      misses          <= '0;
      cold            <= 1'b0;
      bit_index       <= '0;
      edges           <= '0;
      retries         <= '0;
      engaged         <= 1'b0;
      error           <= '0;
      align_steps     <= '0;
      align_first     <= 1'b0;
      align_later     <= 1'b0;
      seen_early      <= 1'b0;
      align_move      <= '0;
      measure_pending <= 1'b0;
      learn_pending   <= 1'b0;
      hopping         <= 1'b0;
      hops            <= '0;
      probe           <= 1'b0;
      entry_gear      <= 1'b0;
      relocking       <= 1'b0;
    end else begin
      if (!enable) begin
        state           <= IDLE;
        bias_en         <= 1'b0;
        count           <= '0;
        gear            <= '0;
        hopping         <= 1'b0;
        measure_pending <= 1'b0;
        learn_pending   <= 1'b0;
        probe           <= 1'b0;
        relocking       <= 1'b0;
      end else if (start) begin
        // From any state, with the wait counted from this edge
        count         <= '0;
        misses        <= '0;
        hops          <= '0;
        state         <= WAKE;
        bias_en       <= 1'b1;
        cal_fail      <= 1'b0;
        hopping       <= 1'b0;
        learn_pending <= 1'b0;
        probe         <= 1'b0;
        relocking     <= 1'b0;
        if (from_presets) begin
          cold            <= 1'b0;
          band            <= band_start;
          gear            <= gear_start;
          measure_pending <= 1'b0;
        end else begin
          cold            <= 1'b1;
          band            <= 6'd32;
          gear            <= '0;
          bit_index       <= 3'd5;
          edges           <= '0;
          retries         <= '0;
          measure_pending <= 1'b1;
        end
      end else if (relock) begin
        // Loss of lock: the ladder starts again at rung 1 from the same band
        state         <= LADDER;
        count         <= '0;
        gear          <= '0;
        misses        <= '0;
        hopping       <= 1'b0;
        learn_pending <= 1'b0;
        relocking     <= 1'b1;
      end else begin
        case (state)
          // A smaller wait written during WAKE ends it on the next edge
          WAKE: begin
            count <= count + 8'd1;
            if (count >= wake_last) begin
              state <= cold ? SEARCH : LADDER;
              count <= '0;
              edges <= '0;
            end
          end

          SEARCH: begin
            count <= count + 8'd1;
            if (count >= COUNT_FIRST) edges <= edges_next;
            if (count == COUNT_LAST) begin
              count <= '0;
              edges <= '0;
              if (bit_index == 3'd0) begin
                state   <= FREQ;
                band    <= band_decided;
                engaged <= 1'b0;
                error   <= '0;
              end else begin
                band      <= band_decided | 6'd1 << (bit_index - 3'd1);
                bit_index <= bit_index - 3'd1;
              end
            end
          end

          FREQ: begin
            count <= count + 8'd1;
            error <= error_next;
            if (!engaged) begin
              if (error != 6'd0) begin
                engaged <= 1'b1;
                count   <= '0;
                if (error[5]) error <= error_next + 6'd1;
              end
            end
            if (fll_check || fll_timeout) begin
              count   <= '0;
              engaged <= 1'b0;
              // A word at code 0 means the band is too fast, at 255 too slow
              if (fll_retry) begin
                band    <= level == 8'd0 ? band + 6'd1 : band - 6'd1;
                retries <= retries + 2'd1;
                error   <= '0;
              end else if (fll_check && fll_good) begin
                state       <= ALIGN;
                align_steps <= '0;
                align_first <= 1'b1;
                seen_early  <= 1'b0;
                entry_gear  <= probe;
              end else if (fll_return) begin
                state         <= ALIGN;
                align_steps   <= '0;
                align_first   <= 1'b1;
                seen_early    <= 1'b0;
                entry_gear    <= 1'b1;
                probe         <= 1'b0;
                learn_pending <= 1'b0;
              end else begin
                state    <= IDLE;
                bias_en  <= 1'b0;
                cal_fail <= 1'b1;
              end
            end
          end

          // A move takes the divided period that starts on the second divided
          // edge after its toggle, so the decision of the third reference edge
          // is the first to see the moved edge. It arrives as lead on the
          // fourth edge and is read from lead_q on the fifth.
          ALIGN: begin
            count <= count + 8'd1;
            if (count == ALIGN_READ) begin
              align_first <= 1'b0;
              align_later <= later_now;
              seen_early  <= seen_now;
              count       <= '0;
              if (aligned || align_steps == ALIGN_LIMIT) begin
                state  <= LADDER;
                gear   <= {2'd0, entry_gear};
                misses <= '0;
                probe  <= 1'b0;
              end else begin
                align_move  <= align_move ^ (later_now ? 2'b10 : 2'b01);
                align_steps <= align_steps + 4'd1;
              end
            end
          end

          // A failed window goes up a rung and keeps the integral word. A rung
          // entered several codes off swings for longer than one window while
          // it converges, so repeating it would fail it again.
          LADDER: begin
            count <= count + 8'd1;
            if (window_end) begin
              count <= '0;
              if (passed) begin
                misses <= '0;
                gear   <= gear + 3'd1;
                if (gear == GEAR_LAST) begin
                  state     <= measure_pending || learn_pending ? MEASURE : TRACK;
                  hopping   <= hopping && learn_pending;
                  relocking <= 1'b0;
                end
              end else if (gear != 3'd0) begin
                gear <= gear - 3'd1;
              end else if (search_again) begin
                // As a cold start after its bias wait, with the bias kept up
                state           <= SEARCH;
                band            <= 6'd32;
                bit_index       <= 3'd5;
                edges           <= '0;
                retries         <= '0;
                misses          <= '0;
                cold            <= 1'b1;
                measure_pending <= 1'b1;
                learn_pending   <= 1'b0;
                hopping         <= 1'b0;
                relocking       <= 1'b0;
              end else if (misses == MISSES_MAX) begin
                // A hop's ladder holds locked through hopping, which must end here
                state    <= IDLE;
                bias_en  <= 1'b0;
                cal_fail <= 1'b1;
                gear     <= '0;
                misses   <= '0;
                hopping  <= 1'b0;
              end else begin
                misses <= misses + 2'd1;
              end
            end
          end

          MEASURE:
            if (block_end) begin
              if (learn_pending) begin
                state         <= TRACK;
                learn_pending <= 1'b0;
                hopping       <= 1'b0;
              end else begin
                state           <= FREQ;
                count           <= '0;
                engaged         <= 1'b0;
                error           <= '0;
                probe           <= 1'b1;
                measure_pending <= 1'b0;
                learn_pending   <= 1'b1;
              end
            end

          TRACK:
            if (hop_now) begin
              state         <= LADDER;
              count         <= '0;
              gear          <= 3'd1;
              misses        <= '0;
              if (!word_room) band <= near_low ? band + 6'd1 : band - 6'd1;
              hopping       <= 1'b1;
              learn_pending <= word_room && (mean_valid || block_end);
              hops          <= hops + 2'd1;
            end

          default: ;
        endcase
      end
    end

  // FILTER CONTROL
  assign run         = state == LADDER || state == TRACK || state == MEASURE || state == FREQ || state == ALIGN;
  assign average     = state == LADDER && count[5];
  assign window_end  = state == LADDER && count == WINDOW_END;
  assign step_down   = window_end && passed;
  // The block sum takes each word a cycle late, and the step is registered
  // a cycle after the block ends, so the lock windows of a step measurement
  // start two cycles into it and end as the step is taken.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) measured <= '0;
    else measured <= {measured[0], state == MEASURE};

  assign judging     = state == TRACK || state == MEASURE && learn_pending && measured == 2'b11;
  assign averaging   = state == TRACK || state == MEASURE;
  assign filter_gear = state != FREQ ? gear
                     : !engaged || count <= FIRST_GEAR_LAST ? 3'd5
                     : count <= SECOND_GEAR_LAST ? 3'd6 : 3'd7;
  assign decision    = state == FREQ ? (engaged ? error_high : count > FORCE_HIGH_LAST) : lead;
  assign hold_integral     = state == FREQ && !engaged || state == ALIGN;
  assign hold_proportional = state == ALIGN;

  // MOVES AND LOADS
  // Word, band and integral word change on the same edge.
  assign move      = go && (state == MEASURE && block_end && !learn_pending || hop_now);
  assign move_up   = state == MEASURE ? toward_up : near_low;
  assign move_word = state == MEASURE || word_room;
  assign learn     = go && state == MEASURE && block_end && learn_pending;

  // TRACKING WORD
  // A cold start and a new search run with the word at its middle. The word
  // is registered as a thermometer code beside its count, so that its lines
  // switch on the same edge as the code and never glitch.
  always_comb begin
    units_next = units;
    if (start) units_next = from_presets ? track_preset : UNITS_MIDDLE;
    else if (search_again) units_next = UNITS_MIDDLE;
    else if (go && fll_return) units_next = crossing_up ? units - 5'd1 : units + 5'd1;
    else if (move && move_word) units_next = move_up ? units + 5'd1 : units - 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      units <= UNITS_MIDDLE;
      track <= 16'h00ff;
    end else begin
      units <= units_next;
      for (int k = 0; k < 16; k++) track[k] <= units_next > 5'(k);
    end

  always_comb begin
    load        = 1'b0;
    load_select = LOAD_PRESET;
    if (start) begin
      load        = 1'b1;
      load_select = from_presets ? LOAD_PRESET : LOAD_MID;
    end else if (go && (fll_start || fll_retry || state == MEASURE && move) || search_again) begin
      load        = 1'b1;
      load_select = LOAD_MID;
    end else if (go && fll_return) begin
      load        = 1'b1;
      load_select = LOAD_BACK;
    end else if (move) begin
      load        = 1'b1;
      load_select = move_up ? LOAD_UP : LOAD_DOWN;
    end
  end

endmodule
