// parameters from the block runs, in SI units; names as in the parameter files
localparam int MaxTrackPoints = 32;

real temperature;
real cap_group [0:10];
real cap_top;
real cap_mismatch;
real cap_unit_area;
real cmp_gm;
real cmp_cp;
real cmp_latch_gm;
real cmp_latch_cp;
real cmp_tau_plus;
real cmp_tau_minus;
real cmp_tail;
real cmp_handoff;
real cmp_sat;
real cmp_latch_delay;
real cmp_tau_release;
real cmp_up_headroom;
real cmp_up_current;
real cmp_up_conductance;
real cmp_down_peak;
real cmp_edge_delay;
real cmp_noise;
real cmp_offset;
real wakeup;
real enable_settle;
integer track_points;
real track_level [0:MaxTrackPoints-1];
real track_delay [0:MaxTrackPoints-1];

localparam real Unset = -1.0e300;

// parameter files from before the per-node limits leave them out of reach
localparam real OutOfReach = 1.0e3;

task automatic clear_params;
  temperature = Unset;
  for (int k = 0; k <= 10; k++) cap_group[k] = Unset;
  cap_top = Unset;
  cap_mismatch = Unset;
  cap_unit_area = Unset;
  cmp_gm = Unset;
  cmp_cp = Unset;
  cmp_latch_gm = Unset;
  cmp_latch_cp = Unset;
  cmp_tau_plus = Unset;
  cmp_tau_minus = Unset;
  cmp_tail = Unset;
  cmp_handoff = Unset;
  cmp_sat = Unset;
  cmp_latch_delay = Unset;
  cmp_tau_release = Unset;
  cmp_up_headroom = OutOfReach;
  cmp_up_current = OutOfReach;
  cmp_up_conductance = OutOfReach;
  cmp_down_peak = OutOfReach;
  cmp_edge_delay = Unset;
  cmp_noise = Unset;
  cmp_offset = Unset;
  wakeup = Unset;
  enable_settle = Unset;
  track_points = -1;
  for (int k = 0; k < MaxTrackPoints; k++) begin
    track_level[k] = Unset;
    track_delay[k] = Unset;
  end
endtask

task automatic set_param(input string name, input real value, input string where);
  integer index;
  if ($sscanf(name, "cap_group%d", index) == 1 && index >= 0 && index <= 10) cap_group[index] = value;
  else if ($sscanf(name, "track_level_%d", index) == 1 && index >= 0 && index < MaxTrackPoints)
    track_level[index] = value;
  else if ($sscanf(name, "track_delay_%d", index) == 1 && index >= 0 && index < MaxTrackPoints)
    track_delay[index] = value;
  else if (name == "temperature") temperature = value;
  else if (name == "cap_top") cap_top = value;
  else if (name == "cap_mismatch") cap_mismatch = value;
  else if (name == "cap_unit_area") cap_unit_area = value;
  else if (name == "cmp_gm") cmp_gm = value;
  else if (name == "cmp_cp") cmp_cp = value;
  else if (name == "cmp_latch_gm") cmp_latch_gm = value;
  else if (name == "cmp_latch_cp") cmp_latch_cp = value;
  else if (name == "cmp_tau_plus") cmp_tau_plus = value;
  else if (name == "cmp_tau_minus") cmp_tau_minus = value;
  else if (name == "cmp_tail") cmp_tail = value;
  else if (name == "cmp_handoff") cmp_handoff = value;
  else if (name == "cmp_sat") cmp_sat = value;
  else if (name == "cmp_latch_delay") cmp_latch_delay = value;
  else if (name == "cmp_tau_release") cmp_tau_release = value;
  else if (name == "cmp_up_headroom") cmp_up_headroom = value;
  else if (name == "cmp_up_current") cmp_up_current = value;
  else if (name == "cmp_up_conductance") cmp_up_conductance = value;
  else if (name == "cmp_down_peak") cmp_down_peak = value;
  else if (name == "cmp_edge_delay") cmp_edge_delay = value;
  else if (name == "cmp_noise") cmp_noise = value;
  else if (name == "cmp_offset") cmp_offset = value;
  else if (name == "wakeup") wakeup = value;
  else if (name == "enable_settle") enable_settle = value;
  else if (name == "track_points") track_points = $rtoi(value);
  else $fatal(1, "model parameters %s: unknown name %s", where, name);
endtask

// every name that the module uses must be set; the comparator alone needs only its own
task automatic check_params(input string where, input bit whole);
  bit missing;
  // parameter files from before the latch state run the latch phase on the track values
  if (cmp_latch_gm == Unset) cmp_latch_gm = cmp_gm;
  if (cmp_latch_cp == Unset) cmp_latch_cp = cmp_cp;
  missing = cmp_gm <= 0 || cmp_cp <= 0 || cmp_tau_plus <= 0 || cmp_tau_minus <= 0 || cmp_tail <= 0 || cmp_handoff <= 0
    || cmp_latch_gm <= 0 || cmp_latch_cp <= 0
    || cmp_sat <= 0 || cmp_latch_delay < 0 || cmp_latch_delay >= cmp_handoff
    || cmp_tau_release <= 0 || cmp_up_headroom <= 0 || cmp_up_current <= 0 || cmp_up_conductance <= 0
    || cmp_down_peak <= 0
    || cmp_edge_delay <= 0 || cmp_noise < 0 || cmp_offset == Unset;
  if (whole) begin
    if (temperature <= 0 || cap_top <= 0 || cap_mismatch < 0 || cap_unit_area <= 0 || wakeup < 0
        || enable_settle < 0 || track_points < 1 || track_points > MaxTrackPoints)
      missing = 1;
    for (int k = 0; k <= 10; k++) if (cap_group[k] <= 0) missing = 1;
    if (!missing)
      for (int k = 0; k < track_points; k++) begin
        if (track_level[k] == Unset || track_delay[k] == Unset) missing = 1;
        if (k > 0 && track_level[k] <= track_level[k-1]) missing = 1;
      end
  end
  if (missing) $fatal(1, "model parameters %s: a name is missing or out of range", where);
endtask

// +model_params=FILE, else the tt values built in
task automatic load_params(input bit whole);
  string path, line, name;
  real value;
  integer handle, count;
  clear_params();
  if (!$value$plusargs("model_params=%s", path)) begin
    `include "sar_model_defaults.svh"
    check_params("built in", whole);
    return;
  end
  handle = $fopen(path, "r");
  if (handle == 0) $fatal(1, "model parameters: cannot open %s", path);
  while (!$feof(handle)) begin
    line = "";
    count = $fgets(line, handle);
    if (count > 0 && line.substr(0, 0) != "#") begin
      name = "";
      count = $sscanf(line, "%s %f", name, value);
      if (count == 2) set_param(name, value, path);
      else if (name != "") $fatal(1, "model parameters %s: cannot read line %s", path, line);
    end
  end
  $fclose(handle);
  check_params(path, whole);
endtask
