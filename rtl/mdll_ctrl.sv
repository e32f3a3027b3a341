module mdll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       early,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       en,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic [1:0] nsel,
  output logic       align,
  output logic       inj_en,
  output logic       cp_en,
  output logic       preset,
  output logic       acq_up,
  output logic       acq_dn,
  output logic       lock,
  output logic       band_err
);
  localparam int COUNT_WIDTH = 9;
  localparam logic [COUNT_WIDTH-1:0] COUNT_TARGET = 9'd64;

  // state codes, read back in the status register
  localparam logic [3:0] STATE_START  = 4'd0;
  localparam logic [3:0] STATE_BAND   = 4'd1;
  localparam logic [3:0] STATE_ACQ    = 4'd2;
  localparam logic [3:0] STATE_ALIGN  = 4'd3;
  localparam logic [3:0] STATE_SETTLE = 4'd4;
  localparam logic [3:0] STATE_TRIM   = 4'd5;
  localparam logic [3:0] STATE_CHECK  = 4'd6;
  localparam logic [3:0] STATE_LOCK   = 4'd7;
  localparam logic [3:0] STATE_STOP   = 4'd8;
  localparam logic [3:0] STATE_ERROR  = 4'd9;
  localparam logic [3:0] STATE_HOLD   = 4'd10;

  // timing in reference cycles
  localparam logic [7:0] START_WAIT    = 8'd199;
  localparam logic [7:0] BAND_WAIT     = 8'd7;
  localparam logic [7:0] ACQ_WAIT      = 8'd3;
  localparam logic [7:0] PRESET_WAIT   = 8'd15;
  localparam logic [7:0] PUMP_DELAY    = 8'd3;
  localparam logic [7:0] LOOP_SETTLE   = 8'd59;
  localparam logic [7:0] TRIM_WAIT     = 8'd15;
  localparam logic [6:0] DRIVE_LIMIT   = 7'd96;
  localparam logic [5:0] DRIVE_MAX     = 6'd32;
  localparam logic [5:0] VOTE_MOVE     = 6'd28;
  localparam logic [5:0] VOTE_HALF     = 6'd16;
  localparam logic [5:0] VOTE_ALL      = 6'd32;
  localparam logic [2:0] SLIP_WINDOWS  = 3'd4;
  localparam logic [11:0] HOLD_WINDOWS = 12'd4095;
  localparam logic [11:0] HOLD_YOUNG   = 12'd15;
  localparam logic [1:0] RELEASE_TOP   = 2'd3;

  // register addresses
  localparam logic [3:0] ADDRESS_N        = 4'h0;
  localparam logic [3:0] ADDRESS_CONTROL  = 4'h1;
  localparam logic [3:0] ADDRESS_STATUS   = 4'h2;
  localparam logic [3:0] ADDRESS_BAND     = 4'h3;
  localparam logic [3:0] ADDRESS_TRIM     = 4'h4;
  localparam logic [3:0] ADDRESS_COUNT    = 4'h5;
  localparam logic [3:0] ADDRESS_COUNT_HI = 4'h6;
  localparam logic [3:0] ADDRESS_VOTES    = 4'h7;
  localparam logic [3:0] ADDRESS_RESTARTS = 4'h8;
  localparam logic [3:0] ADDRESS_WINDOWS  = 4'h9;

  logic rst_ref_n;
  mdll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  // div count into the reference domain
  logic [COUNT_WIDTH-1:0] div_gray, div_gray_sync, div_binary;
  logic [COUNT_WIDTH-1:0] count_binary;
  mdll_div_count #(.WIDTH(COUNT_WIDTH)) div_counter (.div(div), .rst_n(rst_n), .gray(div_gray));
  mdll_sync #(.WIDTH(COUNT_WIDTH)) gray_sync (
    .clk(ref_clk), .rst_n(rst_ref_n), .d(div_gray), .q(div_gray_sync));
  mdll_gray_to_binary #(.WIDTH(COUNT_WIDTH)) gray_decode (.gray(div_gray_sync), .binary(div_binary));

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) count_binary <= '0;
    else            count_binary <= div_binary;

  logic early_sync;
  mdll_sync #(.WIDTH(1)) early_sampler (.clk(ref_clk), .rst_n(rst_ref_n), .d(early), .q(early_sync));

  // windows
  logic                   window_start, window_done;
  logic [COUNT_WIDTH-1:0] window_count;
  logic                   vote_start, vote_done;
  logic [5:0]             vote_count;

  mdll_count_window #(.WIDTH(COUNT_WIDTH)) count_window (
    .clk(ref_clk), .rst_n(rst_ref_n), .count(count_binary), .start(window_start),
    .done(window_done), .result(window_count));
  mdll_vote_window vote_window (
    .clk(ref_clk), .rst_n(rst_ref_n), .early(early_sync), .start(vote_start),
    .done(vote_done), .result(vote_count));

  // count error and its size
  logic signed [COUNT_WIDTH:0] count_error;
  logic        [COUNT_WIDTH:0] error_size;
  assign count_error = $signed({1'b0, window_count}) - $signed({1'b0, COUNT_TARGET});
  assign error_size  = count_error[COUNT_WIDTH] ? -count_error : count_error;

  // registers
  logic [2:0] n_request, n_active;
  logic       hold, restart_request, clear_lost;
  logic       lost, slip;
  logic [7:0] restarts;
  logic [3:0] state;
  logic [7:0] windows;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)       windows <= '0;
    else if (window_done) windows <= windows + 1'b1;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      n_request       <= 3'd5;
      hold            <= 1'b0;
      restart_request <= 1'b0;
      clear_lost      <= 1'b0;
    end else begin
      restart_request <= 1'b0;
      clear_lost      <= 1'b0;
      if (we && addr == ADDRESS_N && wdata[2:0] >= 3'd5 && wdata[2:0] <= 3'd7) n_request <= wdata[2:0];
      if (we && addr == ADDRESS_CONTROL) begin
        hold            <= wdata[0];
        restart_request <= wdata[1];
        clear_lost      <= wdata[2];
      end
    end

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) rdata <= '0;
    else
      case (addr)
        ADDRESS_N:        rdata <= {5'd0, n_request};
        ADDRESS_CONTROL:  rdata <= {7'd0, hold};
        ADDRESS_STATUS:   rdata <= {state, slip, lost, band_err, lock};
        ADDRESS_BAND:     rdata <= {5'd0, band};
        ADDRESS_TRIM:     rdata <= {3'd0, trim};
        ADDRESS_COUNT:    rdata <= window_count[7:0];
        ADDRESS_COUNT_HI: rdata <= {7'd0, window_count[8]};
        ADDRESS_VOTES:    rdata <= {2'd0, vote_count};
        ADDRESS_RESTARTS: rdata <= restarts;
        ADDRESS_WINDOWS:  rdata <= windows;
        default:    rdata <= '0;
      endcase

  // N = 5 + nsel0 + 2 nsel1
  always_comb
    case (n_active)
      3'd6:    nsel = 2'b01;
      3'd7:    nsel = 2'b10;
      default: nsel = 2'b00;
    endcase

  // sequencer
  logic [7:0]                 timer;
  logic [2:0]                 phase;
  logic [2:0]                 bit_index;
  logic                       waiting;
  logic [2:0]                 band_final;
  logic [COUNT_WIDTH:0]       final_size;
  logic signed [COUNT_WIDTH:0] previous_error;
  logic                       have_previous;
  logic [1:0]                 stuck;
  logic signed [7:0]          net_drive;
  logic [5:0]                 drive_left;
  logic                       neighbour_tried;
  logic [1:0]                 good_windows, bad_windows;
  logic [2:0]                 slip_run;
  logic                       slip_early;
  logic                       held, held_up, move_up, retry;
  logic                       cold;
  logic [1:0]                 since_move;
  logic [1:0]                 release_level;
  logic [5:0]                 toward_run;
  logic [11:0]                hold_wait;
  logic [4:0]                 pair_distance;

  logic want_restart;
  assign want_restart = restart_request || (n_request != n_active) || (hold != (state == STATE_HOLD));

  // acquisition drive: one reference cycle for each count of error; one cycle moves the count by
  // 0.27 to 1.7 over the fitted corners, bands and both current directions, so a step never
  // overshoots by more than it closes
  logic [COUNT_WIDTH+1:0] drive_wanted;
  logic [5:0]             drive_cycles;
  logic signed [7:0]      net_next;
  logic                   not_improving;
  logic [COUNT_WIDTH:0]   previous_size;
  // a window that did not improve gets twice the drive, so that a low acquisition gain is not at
  // once taken for vctrl at its end of range
  assign drive_wanted  = not_improving ? {error_size, 1'b0} : {1'b0, error_size};
  assign drive_cycles  = (drive_wanted > DRIVE_MAX) ? DRIVE_MAX : drive_wanted[5:0];
  assign net_next      = count_error[COUNT_WIDTH] ? net_drive - $signed({2'b00, drive_cycles})
                                                  : net_drive + $signed({2'b00, drive_cycles});
  assign previous_size = previous_error[COUNT_WIDTH] ? -previous_error : previous_error;
  assign not_improving = have_previous && (count_error[COUNT_WIDTH] == previous_error[COUNT_WIDTH])
                         && (error_size >= previous_size);

  logic [6:0] net_size;
  assign net_size = net_next[7] ? 7'(-net_next) : 7'(net_next);

  // distance of the early votes from half the window; with per-edge jitter it grows with the
  // distance of the code from the null, so of two neighbours the smaller marks the nearer code
  logic [4:0] vote_distance;
  assign vote_distance = (vote_count >= VOTE_HALF) ? 5'(vote_count - VOTE_HALF) : 5'(VOTE_HALF - vote_count);

  // trim hold in lock: with the null between two codes and little jitter every window would move
  // the code, so a move met within two windows by a window back ends on the nearer code of the
  // pair, held. The held move is tried again after 4096 windows, or after a run of one-sided
  // windows toward it, so that a drift is still followed. The run is 2 for a hold younger than 16
  // windows, which may be one made by noise in a drift; 10 once the hold has stood 16 windows or a
  // retry was met by a window back; 16 and then 32 after further such retries.
  logic       vote_early, vote_late, vote_back, vote_barred, toward_all, release_now, hold_matures;
  logic       back_nearer;
  logic [5:0] release_run;
  assign vote_early  = vote_count >= VOTE_MOVE;
  assign vote_late   = vote_count <= VOTE_ALL - VOTE_MOVE;
  assign vote_back   = since_move != 2'd2 && (move_up ? vote_late : vote_early);
  assign vote_barred = held && (held_up ? vote_early : vote_late);
  assign toward_all  = held && (held_up ? vote_count == VOTE_ALL : vote_count == 6'd0);
  always_comb
    case (release_level)
      2'd0:    release_run = 6'd2;
      2'd1:    release_run = 6'd10;
      2'd2:    release_run = 6'd16;
      default: release_run = 6'd32;
    endcase
  assign release_now  = toward_all && toward_run == release_run - 1'b1;
  assign hold_matures = release_level == 2'd0 && hold_wait == HOLD_YOUNG;
  // the code before the last move is the nearer; a tie keeps it
  assign back_nearer = vote_distance >= pair_distance;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state           <= STATE_START;
      phase           <= '0;
      timer           <= '0;
      waiting         <= 1'b0;
      en              <= 1'b0;
      preset          <= 1'b1;
      align           <= 1'b0;
      inj_en          <= 1'b0;
      cp_en           <= 1'b0;
      acq_up          <= 1'b0;
      acq_dn          <= 1'b0;
      lock            <= 1'b0;
      band_err        <= 1'b0;
      lost            <= 1'b0;
      slip            <= 1'b0;
      restarts        <= '0;
      cold            <= 1'b1;
      band            <= 3'd0;
      band_final      <= 3'd0;
      final_size      <= '0;
      trim            <= 5'd16;
      bit_index       <= '0;
      n_active        <= 3'd5;
      previous_error  <= '0;
      have_previous   <= 1'b0;
      stuck           <= '0;
      net_drive       <= '0;
      drive_left      <= '0;
      neighbour_tried <= 1'b0;
      good_windows    <= '0;
      bad_windows     <= '0;
      slip_run        <= '0;
      slip_early      <= 1'b0;
      held            <= 1'b0;
      held_up         <= 1'b0;
      move_up         <= 1'b0;
      retry           <= 1'b0;
      since_move      <= 2'd2;
      release_level   <= '0;
      toward_run      <= '0;
      hold_wait       <= '0;
      pair_distance   <= '0;
      window_start    <= 1'b0;
      vote_start      <= 1'b0;
    end else begin
      window_start <= 1'b0;
      vote_start   <= 1'b0;
      if (clear_lost) begin
        lost <= 1'b0;
        slip <= 1'b0;
      end

      if (state != STATE_START && state != STATE_STOP && want_restart) begin
        // leave through STATE_STOP, which turns injection off under align
        state  <= STATE_STOP;
        phase  <= '0;
        lock   <= 1'b0;
        cp_en  <= 1'b0;
        acq_up <= 1'b0;
        acq_dn <= 1'b0;
      end else
        case (state)
          STATE_START: begin
            en     <= 1'b1;
            preset <= 1'b1;
            timer  <= timer + 1'b1;
            // the ring powers up latched in common mode, so the start passes the align pulse of stop
            if (timer == START_WAIT) begin
              state <= STATE_STOP;
              phase <= '0;
            end
          end

          STATE_STOP: begin
            // cp_en is already off; align, inj_en off, align released
            phase <= phase + 1'b1;
            case (phase)
              3'd0: begin
                align <= 1'b1;
                if (!cold && restarts != 8'hff) restarts <= restarts + 1'b1;
              end
              3'd1: inj_en <= 1'b0;
              3'd2: align  <= 1'b0;
              3'd3: ;
              default: begin
                cold            <= 1'b0;
                n_active        <= n_request;
                preset          <= 1'b1;
                band_err        <= 1'b0;
                lock            <= 1'b0;
                timer           <= '0;
                waiting         <= 1'b1;
                neighbour_tried <= 1'b0;
                phase           <= '0;
                if (hold) begin
                  state        <= STATE_HOLD;
                  window_start <= 1'b1;
                end else begin
                  state <= STATE_BAND;
                  band  <= 3'b100;
                end
              end
            endcase
          end

          STATE_BAND: begin
            if (waiting) begin
              timer <= timer + 1'b1;
              if (timer == BAND_WAIT) begin
                waiting      <= 1'b0;
                window_start <= 1'b1;
              end
            end else if (window_done) begin
              timer   <= '0;
              waiting <= 1'b1;
              phase   <= phase + 1'b1;
              case (phase)
                3'd0, 3'd1, 3'd2: begin
                  // band bit from the sign of the count error: too many div edges, slower band
                  if (count_error <= 0) band[3'd2 - phase] <= 1'b0;
                  if (phase != 3'd2) band[3'd1 - phase] <= 1'b1;
                end
                3'd3: begin
                  band_final <= band;
                  final_size <= error_size;
                  if (count_error > 0 && band != 3'd7) band <= band + 1'b1;
                  else if (count_error < 0 && band != 3'd0) band <= band - 1'b1;
                  else begin
                    state <= STATE_ACQ;
                    phase <= '0;
                    preset <= 1'b0;
                  end
                end
                default: begin
                  if (error_size >= final_size) band <= band_final;
                  state  <= STATE_ACQ;
                  phase  <= '0;
                  preset <= 1'b0;
                end
              endcase
              if (phase >= 3'd3) begin
                have_previous <= 1'b0;
                stuck         <= '0;
                net_drive     <= '0;
              end
            end
          end

          STATE_ACQ: begin
            case (phase)
              3'd0: begin
                timer <= timer + 1'b1;
                if (timer == ACQ_WAIT) begin
                  window_start <= 1'b1;
                  phase        <= 3'd1;
                end
              end
              3'd1: if (window_done) begin
                timer <= '0;
                if (error_size <= 1) begin
                  state <= STATE_ALIGN;
                  phase <= '0;
                end else if ((not_improving && stuck == 2'd1) || net_size > DRIVE_LIMIT) begin
                  // vctrl is at its compliance: the adjacent band once, then band_err
                  if (!neighbour_tried && !count_error[COUNT_WIDTH] && band != 3'd7) begin
                    band            <= band + 1'b1;
                    neighbour_tried <= 1'b1;
                    preset          <= 1'b1;
                    phase           <= 3'd3;
                  end else if (!neighbour_tried && count_error[COUNT_WIDTH] && band != 3'd0) begin
                    band            <= band - 1'b1;
                    neighbour_tried <= 1'b1;
                    preset          <= 1'b1;
                    phase           <= 3'd3;
                  end else begin
                    state    <= STATE_ERROR;
                    band_err <= 1'b1;
                    preset   <= 1'b1;
                  end
                  have_previous <= 1'b0;
                  stuck         <= '0;
                  net_drive     <= '0;
                end else begin
                  stuck          <= not_improving ? stuck + 1'b1 : 2'd0;
                  previous_error <= count_error;
                  have_previous  <= 1'b1;
                  net_drive      <= net_next;
                  drive_left     <= drive_cycles;
                  acq_up         <= !count_error[COUNT_WIDTH];
                  acq_dn         <= count_error[COUNT_WIDTH];
                  phase          <= 3'd2;
                end
              end
              3'd2: begin
                drive_left <= drive_left - 1'b1;
                if (drive_left == 6'd1) begin
                  acq_up <= 1'b0;
                  acq_dn <= 1'b0;
                  phase  <= 3'd0;
                end
              end
              default: begin
                timer <= timer + 1'b1;
                if (timer == PRESET_WAIT) begin
                  preset <= 1'b0;
                  timer  <= '0;
                  phase  <= 3'd0;
                end
              end
            endcase
          end

          STATE_ALIGN: begin
            // align rises, inj_en moves a cycle later, align falls on the launching edge
            phase <= phase + 1'b1;
            case (phase)
              3'd0: align  <= 1'b1;
              3'd1: inj_en <= 1'b1;
              3'd2: ;
              default: begin
                align <= 1'b0;
                state <= STATE_SETTLE;
                timer <= '0;
                phase <= '0;
              end
            endcase
          end

          STATE_SETTLE: begin
            timer <= timer + 1'b1;
            if (phase == 3'd0 && timer == PUMP_DELAY) begin
              cp_en <= 1'b1;
              phase <= 3'd1;
              timer <= '0;
            end else if (phase == 3'd1 && timer == LOOP_SETTLE) begin
              state     <= STATE_TRIM;
              trim      <= 5'b10000;
              bit_index <= 3'd4;
              timer     <= '0;
              waiting   <= 1'b1;
              phase     <= '0;
            end
          end

          STATE_TRIM: begin
            if (waiting) begin
              timer <= timer + 1'b1;
              if (timer == TRIM_WAIT) begin
                waiting    <= 1'b0;
                vote_start <= 1'b1;
              end
            end else if (vote_done) begin
              timer   <= '0;
              waiting <= 1'b1;
              if (phase == 3'd1) begin
                // the other code of the final pair: keep the nearer; a tie keeps the search's code,
                // which lies below the other
                if (vote_distance > pair_distance || (vote_distance == pair_distance && move_up))
                  trim <= move_up ? trim - 1'b1 : trim + 1'b1;
                state        <= STATE_CHECK;
                waiting      <= 1'b0;
                window_start <= 1'b1;
                good_windows <= '0;
                bad_windows  <= '0;
              end else begin
                // an early feedback edge asks for more up current, a higher code
                if (vote_count <= VOTE_HALF) trim[bit_index] <= 1'b0;
                if (bit_index != 3'd0) begin
                  trim[bit_index - 1'b1] <= 1'b1;
                  bit_index              <= bit_index - 1'b1;
                end else if (vote_count > VOTE_HALF && trim == 5'd31) begin
                  // no code above the last
                  state        <= STATE_CHECK;
                  waiting      <= 1'b0;
                  window_start <= 1'b1;
                  good_windows <= '0;
                  bad_windows  <= '0;
                end else begin
                  // the search's code and its neighbour across the null: a window at the one not
                  // yet measured
                  phase         <= 3'd1;
                  pair_distance <= vote_distance;
                  move_up       <= vote_count > VOTE_HALF;
                  if (vote_count > VOTE_HALF) trim <= trim + 1'b1;
                end
              end
            end
          end

          STATE_CHECK: begin
            if (window_done) begin
              if (error_size <= 1) begin
                good_windows <= good_windows + 1'b1;
                bad_windows  <= '0;
                if (good_windows == 2'd1) begin
                  state      <= STATE_LOCK;
                  lock       <= 1'b1;
                  vote_start <= 1'b1;
                  slip_run   <= '0;
                  held          <= 1'b0;
                  retry         <= 1'b0;
                  since_move    <= 2'd2;
                  release_level <= '0;
                  toward_run    <= '0;
                  hold_wait     <= '0;
                end
              end else begin
                good_windows <= '0;
                if (error_size > 2) begin
                  bad_windows <= bad_windows + 1'b1;
                  if (bad_windows == 2'd1) begin
                    state <= STATE_STOP;
                    phase <= '0;
                    cp_en <= 1'b0;
                    lost  <= 1'b1;
                  end
                end else bad_windows <= '0;
              end
            end
          end

          STATE_LOCK: begin
            if (window_done) begin
              if (error_size > 2) begin
                bad_windows <= bad_windows + 1'b1;
                if (bad_windows == 2'd1) begin
                  state <= STATE_STOP;
                  phase <= '0;
                  cp_en <= 1'b0;
                  lock  <= 1'b0;
                  lost  <= 1'b1;
                end
              end else bad_windows <= '0;
            end
            if (vote_done && !(window_done && error_size > 2 && bad_windows == 2'd1)) begin
              if ((vote_count == VOTE_ALL && trim == 5'd31) || (vote_count == 6'd0 && trim == 5'd0)) begin
                // one-sided window with the trim at the end of its reach
                state <= STATE_STOP;
                phase <= '0;
                cp_en <= 1'b0;
                lock  <= 1'b0;
                lost  <= 1'b1;
              end else if ((vote_count == VOTE_ALL || vote_count == 6'd0) && slip_run == SLIP_WINDOWS - 1'b1
                           && slip_early == (vote_count == VOTE_ALL)) begin
                // successive one-sided windows one way: the trim cannot follow
                state <= STATE_STOP;
                phase <= '0;
                cp_en <= 1'b0;
                lock  <= 1'b0;
                slip  <= 1'b1;
              end else if (vote_back) begin
                // a move met by a window the other way: the nearer code of the pair, held
                if (back_nearer) trim <= move_up ? trim - 1'b1 : trim + 1'b1;
                held       <= 1'b1;
                held_up    <= back_nearer ? move_up : !move_up;
                hold_wait  <= '0;
                toward_run <= '0;
                since_move <= 2'd2;
                slip_run   <= '0;
                retry      <= 1'b0;
                if (retry && release_level != RELEASE_TOP) release_level <= release_level + 1'b1;
              end else if (vote_barred && !release_now) begin
                // the held move waits; these windows are expected, so they count to no slip
                toward_run <= toward_all ? toward_run + 1'b1 : '0;
                slip_run   <= '0;
                if (hold_matures) release_level <= 2'd1;
                if (hold_wait == HOLD_WINDOWS) begin
                  held  <= 1'b0;
                  retry <= 1'b1;
                end else hold_wait <= hold_wait + 1'b1;
              end else begin
                if (vote_early && trim != 5'd31) trim <= trim + 1'b1;
                else if (vote_late && trim != 5'd0) trim <= trim - 1'b1;
                // the window that ends a hold starts no slip run: the trim was held, not behind
                if ((vote_count == VOTE_ALL || vote_count == 6'd0) && !release_now) begin
                  slip_early <= (vote_count == VOTE_ALL);
                  slip_run   <= (slip_run != 3'd0 && slip_early == (vote_count == VOTE_ALL)) ? slip_run + 1'b1 : 3'd1;
                end else slip_run <= '0;
                if ((vote_early && trim != 5'd31) || (vote_late && trim != 5'd0)) begin
                  since_move    <= '0;
                  move_up       <= vote_early;
                  pair_distance <= vote_distance;
                  toward_run    <= '0;
                  held          <= 1'b0;
                  if (since_move != 2'd2 || !(held || retry) || held_up != vote_early) begin
                    // a move on from the last, or away from the held pair: the null has moved
                    retry         <= 1'b0;
                    release_level <= '0;
                  end else retry <= 1'b1;
                end else begin
                  if (since_move == 2'd1) begin
                    // the last move stood
                    retry         <= 1'b0;
                    release_level <= '0;
                  end
                  if (since_move != 2'd2) since_move <= since_move + 1'b1;
                  if (held) begin
                    toward_run <= '0;
                    if (hold_matures) release_level <= 2'd1;
                    if (hold_wait == HOLD_WINDOWS) begin
                      held  <= 1'b0;
                      retry <= 1'b1;
                    end else hold_wait <= hold_wait + 1'b1;
                  end
                end
              end
            end
          end

          STATE_ERROR: begin
            band_err <= 1'b1;
            preset   <= 1'b1;
          end

          STATE_HOLD: begin
            preset <= 1'b1;
          end

          default: begin
            state <= STATE_STOP;
            phase <= '0;
          end
        endcase
    end
endmodule
