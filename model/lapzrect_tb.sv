// ----------------------------------------------------------------------------
// lapzrect_tb.sv  Parameter files, one chunk of periods and its record
// ----------------------------------------------------------------------------

module lapzrect_tb;

  lapzrect_model model();

  localparam int    SCALAR_COUNT = 8;
  localparam int    STATE_COUNT  = 16;
  string record_names = {"period t amplitude vcc_end vcc_mean pin pout pload pstore ",
                         "ictrl qfwd qrev pulses_p pulses_n"};
  string state_names  = {"period t i vcm v vcc closed_p closed_n ",
                         "close_pending_p close_pending_n close_at_p close_at_n ",
                         "open_pending_p open_pending_n open_at_p open_at_n"};

  string scalar_names[0:SCALAR_COUNT - 1] = '{"frequency", "c0", "rm", "lm", "cm",
                                              "cstore", "rload", "vmin"};

  // --------------------------------------------------------------------------
  // Text files
  // --------------------------------------------------------------------------

  function automatic int open_file(input string file, input string mode);
    open_file = $fopen(file, mode);
    if (open_file == 0)
      $fatal(1, "model: cannot open %s", file);
  endfunction

  // next line with any text on it, or an empty string at the end of the file
  task automatic next_line(input int fd, inout int number, output string line);
    string word;
    line = "";
    forever begin
      if ($fgets(line, fd) == 0) begin
        line = "";
        break;
      end
      number++;
      if ($sscanf(line, "%s", word) == 1)
        break;
    end
  endtask

  task automatic expect_end(input string file, input int fd, input int number, input int rows);
    string line;
    next_line(fd, number, line);
    if (line != "")
      $fatal(1, "model: %s line %0d: more rows than the %0d declared", file, number, rows);
    $fclose(fd);
  endtask

  // --------------------------------------------------------------------------
  // Scalars
  // --------------------------------------------------------------------------

  task automatic read_scalars(input string file);
    int    fd, number, index;
    string line, name, rest;
    real   value;
    real   values[0:SCALAR_COUNT - 1];
    bit    seen[0:SCALAR_COUNT - 1];

    fd     = open_file(file, "r");
    number = 0;
    foreach (seen[k])
      seen[k] = 0;
    forever begin
      next_line(fd, number, line);
      if (line == "")
        break;
      rest = "";
      name = "";
      if ($sscanf(line, "%s %g %s", name, value, rest) != 2)
        $fatal(1, "model: %s line %0d: scalar %s needs exactly one number", file, number, name);
      index = -1;
      foreach (scalar_names[k])
        if (scalar_names[k] == name)
          index = k;
      if (index < 0)
        $fatal(1, "model: %s line %0d: unknown scalar %s", file, number, name);
      if (seen[index])
        $fatal(1, "model: %s line %0d: scalar %s is given twice", file, number, name);
      values[index] = value;
      seen[index]   = 1;
    end
    $fclose(fd);

    foreach (scalar_names[k]) begin
      if (!seen[k])
        $fatal(1, "model: %s: scalar %s is missing", file, scalar_names[k]);
      if (scalar_names[k] == "rm") begin
        if (values[k] < 0.0)
          $fatal(1, "model: %s: scalar %s must not be negative", file, scalar_names[k]);
      end else if (scalar_names[k] != "vmin" && values[k] <= 0.0) begin
        $fatal(1, "model: %s: scalar %s must be positive", file, scalar_names[k]);
      end
    end

    model.frequency = values[0];
    model.c0        = values[1];
    model.rm        = values[2];
    model.lm        = values[3];
    model.cm        = values[4];
    model.cstore    = values[5];
    model.rload     = values[6];
    model.vmin      = values[7];
  endtask

  // --------------------------------------------------------------------------
  // Control table
  // --------------------------------------------------------------------------

  task automatic read_control(input string file);
    int    fd, number, rows;
    string line, rest;
    real   vcc, t_on, t_off, opening, qctrl;

    fd     = open_file(file, "r");
    number = 0;
    next_line(fd, number, line);
    rest = "";
    if ($sscanf(line, "%d %s", rows, rest) != 1 || rows < 2)
      $fatal(1, "model: %s line %0d: a row count of at least 2 expected", file, number);

    model.control_rows  = rows;
    model.control_vcc   = new[rows];
    model.control_ton   = new[rows];
    model.control_toff  = new[rows];
    model.control_opening = new[rows];
    model.control_qctrl = new[rows];

    for (int k = 0; k < rows; k++) begin
      next_line(fd, number, line);
      if (line == "")
        $fatal(1, "model: %s: %0d rows declared, %0d found", file, rows, k);
      rest = "";
      if ($sscanf(line, "%g %g %g %g %g %s", vcc, t_on, t_off, opening, qctrl, rest) != 5)
        $fatal(1, "model: %s line %0d: vcc t_on t_off opening qctrl expected", file, number);
      if (k > 0 && vcc <= model.control_vcc[k - 1])
        $fatal(1, "model: %s line %0d: vcc is not strictly ascending", file, number);
      if (t_off < 0.0 || opening < 0.0)
        $fatal(1, "model: %s line %0d: t_off and opening must not be negative", file, number);
      model.control_vcc[k]   = vcc;
      model.control_ton[k]   = t_on;
      model.control_toff[k]  = t_off;
      model.control_opening[k] = opening;
      model.control_qctrl[k] = qctrl;
    end
    expect_end(file, fd, number, rows);
  endtask

  // --------------------------------------------------------------------------
  // Passive table
  // --------------------------------------------------------------------------

  task automatic read_passive(input string file);
    int    fd, number, nvcc, nvd, row;
    string line, rest;
    real   vcc, vd, iin, iout, iclosed;

    fd     = open_file(file, "r");
    number = 0;
    next_line(fd, number, line);
    rest = "";
    if ($sscanf(line, "%d %d %s", nvcc, nvd, rest) != 2 || nvcc < 2 || nvd < 2)
      $fatal(1, "model: %s line %0d: nvcc and nvd of at least 2 expected", file, number);

    model.passive_nvcc   = nvcc;
    model.passive_nvd    = nvd;
    model.passive_vcc    = new[nvcc];
    model.passive_vd     = new[nvd];
    model.passive_iin    = new[nvcc * nvd];
    model.passive_iout   = new[nvcc * nvd];
    model.passive_iclosed = new[nvcc * nvd];

    for (int j = 0; j < nvcc; j++) begin
      for (int k = 0; k < nvd; k++) begin
        row = j * nvd + k;
        next_line(fd, number, line);
        if (line == "")
          $fatal(1, "model: %s: %0d rows declared, %0d found", file, nvcc * nvd, row);
        rest = "";
        if ($sscanf(line, "%g %g %g %g %g %s", vcc, vd, iin, iout, iclosed, rest) != 5)
          $fatal(1, "model: %s line %0d: vcc vd iin iout iclosed expected", file, number);

        if (k == 0) begin
          if (j > 0 && vcc <= model.passive_vcc[j - 1])
            $fatal(1, "model: %s line %0d: vcc is not strictly ascending", file, number);
          model.passive_vcc[j] = vcc;
        end else if (vcc != model.passive_vcc[j]) begin
          $fatal(1, "model: %s line %0d: vcc changes inside its block of %0d rows",
                 file, number, nvd);
        end

        if (j == 0) begin
          if (k > 0 && vd <= model.passive_vd[k - 1])
            $fatal(1, "model: %s line %0d: vd is not strictly ascending", file, number);
          model.passive_vd[k] = vd;
        end else if (vd != model.passive_vd[k]) begin
          $fatal(1, "model: %s line %0d: vd differs from the grid of the first vcc",
                 file, number);
        end

        model.passive_iin[row]  = iin;
        model.passive_iout[row] = iout;
        model.passive_iclosed[row] = iclosed;
      end
    end
    expect_end(file, fd, number, nvcc * nvd);
  endtask

  // --------------------------------------------------------------------------
  // State between chunks
  // --------------------------------------------------------------------------

  task automatic read_state(input string file);
    int    fd, number;
    string line, rest;
    real   s[0:STATE_COUNT - 1];

    fd     = open_file(file, "r");
    number = 0;
    next_line(fd, number, line);
    if (line != {state_names, "\n"})
      $fatal(1, "model: %s line %0d: state header expected", file, number);
    next_line(fd, number, line);
    rest = "";
    if ($sscanf(line, "%g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %s",
                s[0], s[1], s[2], s[3], s[4], s[5], s[6], s[7],
                s[8], s[9], s[10], s[11], s[12], s[13], s[14], s[15], rest) != STATE_COUNT)
      $fatal(1, "model: %s line %0d: %0d state values expected", file, number, STATE_COUNT);
    expect_end(file, fd, number, 2);

    model.period           = $rtoi(s[0]);
    model.x[model.T]       = s[1];
    model.x[model.I]       = s[2];
    model.x[model.VCM]     = s[3];
    model.x[model.V]       = s[4];
    model.x[model.VCC]     = s[5];
    model.closed[0]        = (s[6] != 0.0);
    model.closed[1]        = (s[7] != 0.0);
    model.close_pending[0] = (s[8] != 0.0);
    model.close_pending[1] = (s[9] != 0.0);
    model.close_at[0]      = s[10];
    model.close_at[1]      = s[11];
    model.open_pending[0]  = (s[12] != 0.0);
    model.open_pending[1]  = (s[13] != 0.0);
    model.open_at[0]       = s[14];
    model.open_at[1]       = s[15];
    model.resume();
  endtask

  // Every real is written with 17 digits, which reads back as the same
  // double, so a chain of chunks repeats one long run exactly.
  task automatic write_state(input string file);
    int fd;
    fd = open_file(file, "w");
    $fdisplay(fd, "%s", state_names);
    $fdisplay(fd, {"%0d %.17e %.17e %.17e %.17e %.17e %0d %0d %0d %0d %.17e %.17e ",
                   "%0d %0d %.17e %.17e"},
              model.period, model.x[model.T], model.x[model.I], model.x[model.VCM],
              model.x[model.V], model.x[model.VCC],
              model.closed[0], model.closed[1],
              model.close_pending[0], model.close_pending[1],
              model.close_at[0], model.close_at[1],
              model.open_pending[0], model.open_pending[1],
              model.open_at[0], model.open_at[1]);
    $fclose(fd);
  endtask

  // --------------------------------------------------------------------------
  // Plusargs
  // --------------------------------------------------------------------------

  // Icarus takes a malformed number in $value$plusargs with only a warning
  // (and writes x into an int), so every number is read as text and parsed
  // here.
  task automatic number_arg(input string name, inout real value, output bit given);
    string text, rest;
    given = $value$plusargs({name, "=%s"}, text);
    rest  = "";
    if (given && $sscanf(text, "%g %s", value, rest) != 1)
      $fatal(1, "model: +%s=%s is not a number", name, text);
  endtask

  task automatic file_arg(input string name, output string file);
    if (!$value$plusargs({name, "=%s"}, file))
      $fatal(1, "model: +%s=FILE is required", name);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  string scalars_file, control_file, passive_file, record_file;
  string state_in, state_out;
  real   amplitude, count, vcc0, step;
  int    periods, record;
  bit    given;

  initial begin
    file_arg("scalars", scalars_file);
    file_arg("control", control_file);
    file_arg("passive", passive_file);
    file_arg("record", record_file);

    number_arg("amplitude", amplitude, given);
    if (!given)
      $fatal(1, "model: +amplitude=V is required");
    number_arg("periods", count, given);
    if (!given || count < 1.0 || count != $floor(count))
      $fatal(1, "model: +periods=N, a whole number of at least 1, is required");
    periods = $rtoi(count);
    vcc0 = 0.0;
    number_arg("vcc0", vcc0, given);
    step = 0.25e-9;
    number_arg("step", step, given);
    if (step <= 0.0)
      $fatal(1, "model: +step must be positive");

    read_scalars(scalars_file);
    read_control(control_file);
    read_passive(passive_file);
    model.prepare(step);
    if ($value$plusargs("state_in=%s", state_in))
      read_state(state_in);
    else
      model.start(vcc0);

    record = open_file(record_file, "w");
    $fdisplay(record, "%s", record_names);
    repeat (periods) begin
      model.run_period(amplitude);
      $fdisplay(record, "%0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %0d %0d",
                model.period, model.x[model.T], amplitude, model.x[model.VCC], model.vcc_mean,
                model.pin, model.pout, model.pload, model.pstore, model.ictrl_mean,
                model.qfwd, model.qrev, model.pulses[0], model.pulses[1]);
    end
    $fclose(record);

    if ($value$plusargs("state_out=%s", state_out))
      write_state(state_out);
    $display("model: %0d periods, %0d steps of %.6e s", periods,
             periods * model.steps_per_period, model.dt);
    $finish;
  end

endmodule
