// ----------------------------------------------------------------------------
// lapzrect_model.sv  Real-valued model of the plate and active rectifier
// ----------------------------------------------------------------------------

module lapzrect_model;

  localparam int  P    = 0;
  localparam int  N    = 1;
  localparam real PI   = 3.14159265358979323846;
  localparam real HUGE = 1.0e300;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  // plate, store and control scalars
  real frequency;
  real c0, rm, lm, cm;
  real cstore, rload;
  real vmin;

  // control table in vcc
  int  control_rows;
  real control_vcc[], control_ton[], control_toff[], control_opening[];
  real control_qctrl[];

  // passive and closed-switch table, vcc outer and vd inner
  int  passive_nvcc, passive_nvd;
  real passive_vcc[], passive_vd[], passive_iin[], passive_iout[], passive_iclosed[];

  int  steps_per_period;
  real dt;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  // Icarus loads a real variable through a slow generic path, while an
  // element of a fixed array at a constant index loads directly. Every value
  // of the step loop is therefore kept in the arrays x and r, which runs the
  // loop about four times faster.
  typedef enum int {T, I, VCM, V, VCC, STATES} state_slot;

  typedef enum int {
    // step constants
    DT, OMEGA, AMPLITUDE, DAMPING, DT_LM, DT_CM, C0, DT_CSTORE, GLOAD,
    // values inside one step
    T_START, SIGN, U, VD, G, IIN, IOUT, DIIN, DIOUT, DICL, IB, OUT, ICTRL, V_OLD, VCC_OLD,
    OPENING,
    NEXT_EVENT,
    // control cell, each value BASE + VCC * vcc
    CONTROL_LOW, CONTROL_HIGH,
    TON_BASE, TON_VCC, TOFF_BASE, TOFF_VCC, OPENING_BASE, OPENING_VCC,
    ICTRL_BASE, ICTRL_VCC,
    // passive cell, each current BASE + VCC * vcc + vd * (VD + MIXED * vcc)
    PASSIVE_VCC_LOW, PASSIVE_VCC_HIGH, PASSIVE_VD_LOW, PASSIVE_VD_HIGH,
    IIN_BASE, IIN_VCC, IIN_VD, IIN_MIXED, IOUT_BASE, IOUT_VCC, IOUT_VD, IOUT_MIXED,
    ICL_BASE, ICL_VCC, ICL_VD, ICL_MIXED,
    // period sums
    SUM_PIN, SUM_VCC, SUM_LOAD, SUM_ICTRL, SUM_FORWARD, SUM_REVERSE,
    SLOTS
  } slot;

  real x[0:STATES - 1];
  real r[0:SLOTS - 1];
  int  period;              // periods since the plate started from rest

  bit  closed[0:1];
  bit  close_pending[0:1], open_pending[0:1];
  real close_at[0:1], open_at[0:1];

  bit  works;               // vcc >= vmin in the present control cell
  bit  watching;            // a closed switch waits for its turn-off crossing

  // --------------------------------------------------------------------------
  // Figures of the last period
  // --------------------------------------------------------------------------

  real pin, pout, pload, pstore;
  real vcc_mean, ictrl_mean;
  real qfwd, qrev;
  int  pulses[0:1];

  // --------------------------------------------------------------------------
  // Control cell
  // --------------------------------------------------------------------------

  function real t_on_at(input real vcc);
    t_on_at = r[TON_BASE] + r[TON_VCC] * vcc;
  endfunction

  function real t_off_at(input real vcc);
    t_off_at = r[TOFF_BASE] + r[TOFF_VCC] * vcc;
  endfunction

  function real opening_at(input real vcc);
    opening_at = r[OPENING_BASE] + r[OPENING_VCC] * vcc;
  endfunction

  // Row pair around vcc, held at the ends. The cell is cut at vmin so that
  // the control starts and stops on a cell change.
  task control_cell(input real vcc);
    int  k, a, b;
    real width;

    k = 0;
    while (k < control_rows && vcc >= control_vcc[k])
      k++;
    a = (k == 0) ? 0 : k - 1;
    b = (k == 0 || k == control_rows) ? a : k;
    r[CONTROL_LOW]  = (k == 0) ? -HUGE : control_vcc[k - 1];
    r[CONTROL_HIGH] = (k == control_rows) ? HUGE : control_vcc[k];

    width = (a == b) ? 1.0 : control_vcc[b] - control_vcc[a];
    r[TON_VCC]      = (control_ton[b]     - control_ton[a])     / width;
    r[TOFF_VCC]     = (control_toff[b]    - control_toff[a])    / width;
    r[OPENING_VCC]  = (control_opening[b] - control_opening[a]) / width;
    r[ICTRL_VCC]    = (control_qctrl[b]   - control_qctrl[a])   / width * 2.0 * frequency;
    r[TON_BASE]     = control_ton[a]     - r[TON_VCC]     * control_vcc[a];
    r[TOFF_BASE]    = control_toff[a]    - r[TOFF_VCC]    * control_vcc[a];
    r[OPENING_BASE] = control_opening[a] - r[OPENING_VCC] * control_vcc[a];
    r[ICTRL_BASE]   = control_qctrl[a] * 2.0 * frequency - r[ICTRL_VCC] * control_vcc[a];

    works = (vcc >= vmin);
    if (works && vmin > r[CONTROL_LOW])
      r[CONTROL_LOW] = vmin;
    if (!works && vmin < r[CONTROL_HIGH])
      r[CONTROL_HIGH] = vmin;

    if (!works) begin
      r[ICTRL_BASE] = 0.0;
      r[ICTRL_VCC]  = 0.0;
      for (int s = P; s <= N; s++) begin
        closed[s]        = 0;
        close_pending[s] = 0;
        open_pending[s]  = 0;
      end
      plan();
    end
  endtask

  // --------------------------------------------------------------------------
  // Passive cell
  // --------------------------------------------------------------------------

  typedef enum int {FROM_TERMINAL, INTO_VCC, THROUGH_SWITCH} current_kind;

  function real passive_value(input current_kind kind, input int row, input int column);
    case (kind)
      FROM_TERMINAL: passive_value = passive_iin[row * passive_nvd + column];
      INTO_VCC:      passive_value = passive_iout[row * passive_nvd + column];
      default:       passive_value = passive_iclosed[row * passive_nvd + column];
    endcase
  endfunction

  // bilinear plane of one current over the cell
  task passive_plane(input current_kind out, input int row_a, input int row_b,
                     input int column_a, input int column_b,
                     output real base, output real along_vcc, output real along_vd,
                     output real mixed);
    real slope_a, slope_b, level_a, level_b, width;
    width   = (column_a == column_b) ? 1.0 : passive_vd[column_b] - passive_vd[column_a];
    slope_a = (passive_value(out, row_a, column_b) - passive_value(out, row_a, column_a)) / width;
    slope_b = (passive_value(out, row_b, column_b) - passive_value(out, row_b, column_a)) / width;
    level_a = passive_value(out, row_a, column_a) - slope_a * passive_vd[column_a];
    level_b = passive_value(out, row_b, column_a) - slope_b * passive_vd[column_a];

    width     = (row_a == row_b) ? 1.0 : passive_vcc[row_b] - passive_vcc[row_a];
    along_vcc = (level_b - level_a) / width;
    mixed     = (slope_b - slope_a) / width;
    base      = level_a - along_vcc * passive_vcc[row_a];
    along_vd  = slope_a - mixed * passive_vcc[row_a];
  endtask

  // Cell around (vcc, vd). vcc is held at its ends, vd is held below the
  // grid and follows the last segment above it.
  task passive_cell(input real vcc, input real vd);
    int j, k, row_a, row_b, column_a, column_b;

    j = 0;
    while (j < passive_nvcc && vcc >= passive_vcc[j])
      j++;
    row_a = (j == 0) ? 0 : j - 1;
    row_b = (j == 0 || j == passive_nvcc) ? row_a : j;
    r[PASSIVE_VCC_LOW]  = (j == 0) ? -HUGE : passive_vcc[j - 1];
    r[PASSIVE_VCC_HIGH] = (j == passive_nvcc) ? HUGE : passive_vcc[j];

    k = 0;
    while (k < passive_nvd - 1 && vd >= passive_vd[k])
      k++;
    column_a = (k == 0) ? 0 : k - 1;
    column_b = (k == 0) ? 0 : k;
    r[PASSIVE_VD_LOW]  = (k == 0) ? -HUGE : passive_vd[k - 1];
    r[PASSIVE_VD_HIGH] = (k == 0) ? passive_vd[0] : (k == passive_nvd - 1) ? HUGE : passive_vd[k];

    passive_plane(FROM_TERMINAL, row_a, row_b, column_a, column_b,
                  r[IIN_BASE], r[IIN_VCC], r[IIN_VD], r[IIN_MIXED]);
    passive_plane(INTO_VCC, row_a, row_b, column_a, column_b,
                  r[IOUT_BASE], r[IOUT_VCC], r[IOUT_VD], r[IOUT_MIXED]);
    passive_plane(THROUGH_SWITCH, row_a, row_b, column_a, column_b,
                  r[ICL_BASE], r[ICL_VCC], r[ICL_VD], r[ICL_MIXED]);
  endtask

  // --------------------------------------------------------------------------
  // Switch events
  // --------------------------------------------------------------------------

  // earliest pending event, and whether a turn-off is awaited
  task plan();
    r[NEXT_EVENT] = HUGE;
    for (int s = P; s <= N; s++) begin
      if (close_pending[s] && close_at[s] < r[NEXT_EVENT])
        r[NEXT_EVENT] = close_at[s];
      if (open_pending[s] && open_at[s] < r[NEXT_EVENT])
        r[NEXT_EVENT] = open_at[s];
    end
    watching = (closed[P] && !open_pending[P]) || (closed[N] && !open_pending[N]);
  endtask

  // Opens are taken before closes, so that an opening scheduled by a close
  // at this boundary waits for the next one.
  task take_events();
    real u;
    for (int s = P; s <= N; s++)
      if (open_pending[s] && open_at[s] <= x[T]) begin
        closed[s]       = 0;
        open_pending[s] = 0;
      end
    for (int s = P; s <= N; s++)
      if (close_pending[s] && close_at[s] <= x[T]) begin
        closed[s]        = 1;
        close_pending[s] = 0;
        pulses[s]++;
        u = (s == P) ? x[V] : -x[V];
        if (u - x[VCC] <= opening_at(x[VCC])) begin
          open_pending[s] = 1;
          open_at[s]      = x[T] + ((t_off_at(x[VCC]) > 0.0) ? t_off_at(x[VCC]) : 0.0);
        end
      end
    plan();
  endtask

  // u - vcc rose through zero during the step that ended at x[T]
  task rising(input int s, input real start_margin, input real end_margin);
    if (x[VCC] >= vmin && !closed[s] && !close_pending[s]) begin
      close_pending[s] = 1;
      close_at[s]      = r[T_START] + r[DT] * start_margin / (start_margin - end_margin)
                         + t_on_at(x[VCC]);
      plan();
    end
  endtask

  // u - vcc - opening fell through zero with the switch closed
  task falling(input int s, input real start_margin, input real end_margin);
    open_pending[s] = 1;
    open_at[s]      = r[T_START] + r[DT] * start_margin / (start_margin - end_margin)
                      + ((t_off_at(x[VCC]) > 0.0) ? t_off_at(x[VCC]) : 0.0);
    plan();
  endtask

  // --------------------------------------------------------------------------
  // Setup
  // --------------------------------------------------------------------------

  // a whole number of steps per carrier period, nearest to the given step
  task prepare(input real step);
    steps_per_period = $rtoi(1.0 / (frequency * step) + 0.5);
    if (steps_per_period < 1)
      steps_per_period = 1;
    dt = 1.0 / (frequency * steps_per_period);

    r[DT]        = dt;
    r[OMEGA]     = 2.0 * PI * frequency;
    r[DAMPING]   = 1.0 / (1.0 + dt * rm / lm);
    r[DT_LM]     = dt / lm;
    r[DT_CM]     = dt / cm;
    r[C0]        = c0;
    r[DT_CSTORE] = dt / cstore;
    r[GLOAD]     = 1.0 / rload;
  endtask

  // cells and events of a state just set, from rest or from a file
  task resume();
    r[PASSIVE_VCC_LOW]  = HUGE;
    r[PASSIVE_VCC_HIGH] = -HUGE;
    control_cell(x[VCC]);
    plan();
  endtask

  task start(input real vcc0);
    x[T]   = 0.0;
    x[I]   = 0.0;
    x[VCM] = 0.0;
    x[V]   = 0.0;
    x[VCC] = vcc0;
    period = 0;
    for (int s = P; s <= N; s++) begin
      closed[s]        = 0;
      close_pending[s] = 0;
      open_pending[s]  = 0;
      close_at[s]      = 0.0;
      open_at[s]       = 0.0;
    end
    resume();
  endtask

  // --------------------------------------------------------------------------
  // One carrier period
  // --------------------------------------------------------------------------

  task run_period(input real amplitude);
    real vcc_start;
    bit  conducting;

    vcc_start      = x[VCC];
    r[AMPLITUDE]   = amplitude;
    r[SUM_PIN]     = 0.0;
    r[SUM_VCC]     = 0.0;
    r[SUM_LOAD]    = 0.0;
    r[SUM_ICTRL]   = 0.0;
    r[SUM_FORWARD] = 0.0;
    r[SUM_REVERSE] = 0.0;
    pulses[P]      = 0;
    pulses[N]      = 0;

    repeat (steps_per_period) begin

      // cells and events at this boundary
      if (x[VCC] < r[CONTROL_LOW] || x[VCC] >= r[CONTROL_HIGH])
        control_cell(x[VCC]);
      if (x[T] >= r[NEXT_EVENT])
        take_events();
      r[ICTRL] = r[ICTRL_BASE] + r[ICTRL_VCC] * x[VCC];

      // bridge current from the high side, linearized in v
      if (x[V] >= 0.0) begin
        r[SIGN]    = 1.0;
        r[U]       = x[V];
        conducting = closed[P];
      end else begin
        r[SIGN]    = -1.0;
        r[U]       = -x[V];
        conducting = closed[N];
      end
      // the passive path always conducts, a closed switch beside it
      r[VD] = r[U] - x[VCC];
      if (x[VCC] < r[PASSIVE_VCC_LOW] || x[VCC] >= r[PASSIVE_VCC_HIGH]
          || r[VD] < r[PASSIVE_VD_LOW] || r[VD] >= r[PASSIVE_VD_HIGH])
        passive_cell(x[VCC], r[VD]);
      r[DIIN]  = r[IIN_VD]  + r[IIN_MIXED]  * x[VCC];
      r[DIOUT] = r[IOUT_VD] + r[IOUT_MIXED] * x[VCC];
      r[IIN]   = r[IIN_BASE]  + r[IIN_VCC]  * x[VCC] + r[DIIN]  * r[VD];
      r[IOUT]  = r[IOUT_BASE] + r[IOUT_VCC] * x[VCC] + r[DIOUT] * r[VD];
      if (conducting) begin
        r[DICL]  = r[ICL_VD] + r[ICL_MIXED] * x[VCC];
        r[IIN]   = r[IIN]  + r[ICL_BASE] + r[ICL_VCC] * x[VCC] + r[DICL] * r[VD];
        r[IOUT]  = r[IOUT] + r[ICL_BASE] + r[ICL_VCC] * x[VCC] + r[DICL] * r[VD];
        r[DIIN]  = r[DIIN]  + r[DICL];
        r[DIOUT] = r[DIOUT] + r[DICL];
      end
      r[G] = (r[DIIN] > 0.0) ? r[DIIN] : 0.0;

      // plate, i with Rm implicit, then vcm, then v backward Euler
      r[T_START] = x[T];
      r[V_OLD]   = x[V];
      x[T]       = x[T] + r[DT];
      x[I]       = r[DAMPING] * (x[I] + r[DT_LM] * (r[AMPLITUDE] * $sin(r[OMEGA] * x[T])
                                                    - x[VCM] - x[V]));
      x[VCM]     = x[VCM] + r[DT_CM] * x[I];
      x[V]       = x[V] + r[DT] * (x[I] - r[SIGN] * r[IIN]) / (r[C0] + r[DT] * r[G]);
      r[IB]      = r[SIGN] * r[IIN] + r[G] * (x[V] - r[V_OLD]);
      r[OUT]     = r[IOUT] + r[DIOUT] * r[SIGN] * (x[V] - r[V_OLD]);

      // store
      r[VCC_OLD] = x[VCC];
      x[VCC]     = x[VCC] + r[DT_CSTORE] * (r[OUT] - x[VCC] * r[GLOAD] - r[ICTRL]);

      // period sums, halved at the end
      r[SUM_PIN]   += (r[V_OLD] + x[V]) * r[IB];
      r[SUM_VCC]   += r[VCC_OLD] + x[VCC];
      r[SUM_LOAD]  += (r[VCC_OLD] + x[VCC]) * r[VCC_OLD];
      r[SUM_ICTRL] += r[ICTRL];
      if (r[OUT] > 0.0)
        r[SUM_FORWARD] += r[OUT];
      else
        r[SUM_REVERSE] -= r[OUT];

      // comparator crossings since the last boundary
      if (x[V] > x[VCC] && r[V_OLD] <= r[VCC_OLD])
        rising(P, r[V_OLD] - r[VCC_OLD], x[V] - x[VCC]);
      if (-x[V] > x[VCC] && -r[V_OLD] <= r[VCC_OLD])
        rising(N, -r[V_OLD] - r[VCC_OLD], -x[V] - x[VCC]);
      if (watching) begin
        r[OPENING] = opening_at(r[VCC_OLD]);
        if (closed[P] && !open_pending[P]
            && x[V] - x[VCC] <= r[OPENING] && r[V_OLD] - r[VCC_OLD] > r[OPENING])
          falling(P, r[V_OLD] - r[VCC_OLD] - r[OPENING], x[V] - x[VCC] - r[OPENING]);
        if (closed[N] && !open_pending[N]
            && -x[V] - x[VCC] <= r[OPENING] && -r[V_OLD] - r[VCC_OLD] > r[OPENING])
          falling(N, -r[V_OLD] - r[VCC_OLD] - r[OPENING], -x[V] - x[VCC] - r[OPENING]);
      end
    end

    period++;
    pin        = 0.5 * r[SUM_PIN] / steps_per_period;
    vcc_mean   = 0.5 * r[SUM_VCC] / steps_per_period;
    pload      = 0.5 * r[SUM_LOAD] * r[GLOAD] / steps_per_period;
    pstore     = 0.5 * cstore * (x[VCC] * x[VCC] - vcc_start * vcc_start) * frequency;
    pout       = pload + pstore;
    ictrl_mean = r[SUM_ICTRL] / steps_per_period;
    qfwd       = r[SUM_FORWARD] * dt;
    qrev       = r[SUM_REVERSE] * dt;
  endtask

endmodule
