// Successive-approximation f0 calibration for the LOWBIQ biquad.
`timescale 1ns / 1ps

module lowbiq_cal #(
  // The comparator samples out late, by the clock leaf's 55 to 147 ps (whole bench) and its own
  // aperture of 180 to 369 ps (comparator bench), 234 to 516 ps over the six corners. A delay t
  // shortens the lag read at 20 MHz by 2 pi 20 MHz t, and near f0 the lag turns by 2Q radians per
  // unit of f/f0, so f0 lands low by 0.63% per 100 ps divided by Q, 1.3% at ff_cold to 3.6% at
  // ss_cold. Near 20 MHz the string steps f0 by 1.95% (ff_cold) to 1.59% (ss_cold) a code, so the
  // delay costs 0.66 to 2.26 codes. During the trials the bootstrap also holds vc 3.6 to 6.9 mV
  // above the DAC (vc_decision_mv), the channel's DC shift under the tone, so the trials run the filter
  // faster than the found code does afterwards. That is about half a code at the slow corners, where
  // the taps are 6 to 8 mV apart, and about two at ff_cold, where they are 3 mV apart, and the two
  // errors add to 2.4 to 3.1 codes over the corners. Without a tie the search also ends on the
  // highest code that reads f0 low, half a step under the crossing on average, so 3.
  parameter int signed CODE_OFFSET = 3
) (
  input  logic       clk, rst_n, cal_en, cmp,
  input  logic [5:0] trim,
  output logic [5:0] code,
  output logic       cmp_en, vc_bridge, boot_park, cal_done, cal_err);

  localparam logic [5:0] ACQUIRE_CODE = 6'b111111;
  localparam logic [5:0] START_CODE   = 6'b100000;
  localparam logic [4:0] BRIDGE_LAST  = 5'd7;   // last cycle with the bridge closed
  localparam logic [4:0] ACQUIRE_LAST = 5'd15;
  localparam logic [4:0] TRIAL_LAST   = 5'd19;
  localparam logic [2:0] FINAL_TRIAL  = 3'd5;
  localparam logic [2:0] LONG_TRIALS  = 3'd2;   // trials that settle 4 cycles longer
  localparam logic [4:0] LONG_EXTRA   = 5'd4;
  localparam logic [4:0] FIRST_PAIR_EDGES = 5'd4;  // edges of the uncounted first pair

  typedef enum logic [1:0] {ACQUIRE, TRIAL, SETTLE, DONE} state_t;

  // RESET SYNCHRONISER
  // cal_en low holds the controller in reset, so raising it starts a calibration.
  logic       reset_request_n;
  logic [1:0] reset_sync;
  logic       reset_n;

  assign reset_request_n = rst_n & cal_en;

  always_ff @(posedge clk or negedge reset_request_n)
    if (!reset_request_n) reset_sync <= 2'b00;
    else                  reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // COMPARATOR READ
  // The comparator is read on the falling edge after it fires. A read at the next rising
  // edge can take the result of a new firing once the clock tree delay is added.
  logic fire;          // cmp_en before gating
  logic fire_next;     // next rising edge is a firing edge
  logic read_valid;
  logic read_value;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      fire       <= 1'b0;
      read_valid <= 1'b0;
      read_value <= 1'b0;
    end else begin
      fire       <= fire_next;
      read_valid <= fire;
      read_value <= cmp;
    end

  // SEQUENCER
  state_t      state;
  logic [4:0]  step;        // cycle within acquisition or trial
  logic [2:0]  trial;       // 0 for the MSB
  logic [5:0]  code_reg;
  logic [6:0]  pattern;     // acquisition reads, oldest first
  logic [1:0]  d1_quadrant; // step[1:0] of the D1 edges
  logic signed [2:0] tally; // ones at D1 minus ones at D2
  logic        resolved;    // a trial tied, so the code is final
  logic        bridge, park, done, error;

  logic [7:0]  reads;
  logic [3:0]  first_period, second_period;
  logic [1:0]  quadrant;
  logic        firing_parity;
  logic        phase_found;
  logic [1:0]  found_quadrant;
  logic        counted;
  logic signed [2:0] tally_next;
  logic        tie;
  logic [5:0]  trial_bit;
  logic [5:0]  decided;
  logic [5:0]  next_bit;
  logic [5:0]  corrected;
  logic [4:0]  step_next;
  logic        bridge_next;
  logic [4:0]  bridge_last, trial_last;

  // Phase from the acquisition reads. The first 1 after a 0 is D1.
  assign reads         = {pattern, read_value};
  assign first_period  = reads[7:4];
  assign second_period = reads[3:0];

  always_comb begin
    phase_found = first_period == second_period;
    found_quadrant = 2'd0;
    case (first_period)
      4'b0110: found_quadrant = 2'd1;
      4'b0011: found_quadrant = 2'd2;
      4'b1001: found_quadrant = 2'd3;
      4'b1100: found_quadrant = 2'd0;
      default: phase_found = 1'b0;
    endcase
  end

  // VOTE
  // Each pair votes r1 - r2, so the majority of the pairs is the sign of the tally. The first pair
  // fires as the bridge opens and the bootstrap plates return, and its reads are not counted. It
  // still fires, so that each counted read follows a firing two edges earlier and carries the same
  // kickback residue.
  assign quadrant = step[1:0];
  assign counted  = read_valid && step > bridge_last + FIRST_PAIR_EDGES;

  always_comb begin
    tally_next = tally;
    if (counted && read_value)
      tally_next = (quadrant == d1_quadrant) ? tally + 3'sd1 : tally - 3'sd1;
  end

  // A tie says that the trial code lies inside the dead band, where the decisions carry no sign, and
  // the search ends there. The tied trial's bit is kept and no lower bit is tried, so the code stays
  // at the tied code, inside the band whichever sign the band's offset has.
  assign trial_bit = START_CODE >> trial;
  assign tie       = tally_next == 3'sd0;
  assign decided   = (tally_next > 3'sd0) ? (code_reg & ~trial_bit) : code_reg;
  assign next_bit  = (resolved || tie) ? 6'd0 : trial_bit >> 1;

  // The first two trials make the DAC's largest steps, 31 and 16 codes. Loaded by the 1.7 pF on vc,
  // the string settles too slowly for 8 cycles, so their bridge stays closed for 12.
  assign bridge_last = (state == TRIAL && trial < LONG_TRIALS) ? BRIDGE_LAST + LONG_EXTRA : BRIDGE_LAST;
  assign trial_last  = (trial < LONG_TRIALS) ? TRIAL_LAST + LONG_EXTRA : TRIAL_LAST;

  always_comb begin
    int signed difference;
    difference = int'(decided) + CODE_OFFSET;
    if (difference < 0)       corrected = 6'd0;
    else if (difference > 63) corrected = 6'd63;
    else                      corrected = 6'(difference);
  end

  always_comb begin
    step_next = step + 5'd1;
    if (state == DONE)
      step_next = step;
    else if ((state == ACQUIRE && step == ACQUIRE_LAST) || (state == TRIAL && step == trial_last))
      step_next = 5'd0;
  end

  assign bridge_next = state != DONE && step_next <= bridge_last;

  // D1 and D2 are two edges apart, so the firing edges of a trial share one parity.
  assign firing_parity = step_next[0] ^ d1_quadrant[0];

  always_comb begin
    case (state)
      ACQUIRE: fire_next = step >= BRIDGE_LAST && step < ACQUIRE_LAST;
      TRIAL:   fire_next = !error && step >= bridge_last && step < trial_last
                           && !firing_parity;
      default: fire_next = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= ACQUIRE;
      step        <= 5'd0;
      trial       <= 3'd0;
      code_reg    <= ACQUIRE_CODE;
      pattern     <= 7'd0;
      d1_quadrant <= 2'd0;
      tally       <= 3'sd0;
      resolved    <= 1'b0;
      bridge      <= 1'b1;
      park        <= 1'b1;
      done        <= 1'b0;
      error       <= 1'b0;
    end else begin
      step   <= step_next;
      bridge <= bridge_next;
      park   <= bridge_next | bridge;

      case (state)
        ACQUIRE: begin
          if (read_valid) pattern <= reads[6:0];
          if (step == ACQUIRE_LAST) begin
            state       <= TRIAL;
            code_reg    <= START_CODE;
            d1_quadrant <= found_quadrant;
            error       <= !phase_found;
          end
        end

        // With no phase found, the schedule runs on at 100000 with the comparator off, so
        // cal_done still rises at the end of the schedule, together with cal_err.
        TRIAL: begin
          tally <= tally_next;
          if (step == trial_last) begin
            tally    <= 3'sd0;
            resolved <= resolved | tie;
            if (trial == FINAL_TRIAL) begin
              state <= SETTLE;
              if (!error) code_reg <= corrected;
            end else begin
              trial <= trial + 3'd1;
              if (!error) code_reg <= decided | next_bit;
            end
          end
        end

        // The bridge holds vc on the final code, which would otherwise take about 1 us to settle
        // through 200 kOhm after cal_done. It opens with cal_done.
        SETTLE: begin
          if (step == BRIDGE_LAST) begin
            state <= DONE;
            done  <= 1'b1;
          end
        end

        default: ;
      endcase
    end

  // OUTPUTS
  // trim reaches code without a clock, for operating points recomputed after calibration.
  assign code      = cal_en ? code_reg : trim;
  assign cmp_en    = cal_en & fire;
  assign vc_bridge = cal_en & bridge;
  assign boot_park = cal_en & park;
  assign cal_done  = done;
  assign cal_err   = error;

endmodule
