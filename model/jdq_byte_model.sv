// Byte lane real-number model
`timescale 1ps/1fs

module jdq_byte_model #(
  parameter int NDQ = 16
) (
  input  logic [3:0]       zcu,
  input  logic [4:0]       zcd,
  input  logic [5:0]       zpu,
  input  logic [5:0]       zpd,
  input  logic [3:0]       zq_zcu,
  input  logic [4:0]       zq_zcd,
  input  logic [5:0]       zq_zpu,
  input  logic [5:0]       zq_zpd,
  input  logic             zsel,
  input  logic             zck,
  output logic             zcmp,
  output logic             ck250,
  input  logic             rrst,
  input  logic [NDQ*4-1:0] tap,
  input  logic [NDQ*5-1:0] vsel,
  input  logic [NDQ*5-1:0] trim0,
  input  logic [NDQ*5-1:0] trim1,
  input  logic [NDQ*6-1:0] dly,
  input  logic [NDQ-1:0]   cal,
  input  logic [NDQ-1:0]   oe,
  input  logic [NDQ-1:0]   odt,
  input  logic [NDQ*8-1:0] d,
  output logic [NDQ*4-1:0] rq,
  output logic [NDQ-1:0]   rck
);

  // Slice timing
  localparam real UI = 500e-12;
  localparam real WORD = 8 * UI;
  localparam real CK250_FIRST = 2e-9;
  localparam real RQ_DELAY = 225e-12;   // rq after the rising rck in the transistor demux at tt
  localparam real Q_1E12 = 7.03;
  localparam int  UNITS = 48;

  // ser8 sends d[0] of the word taken at ck250 this long after the edge. The transistor
  // ser8 has not been measured for it yet, so it is a round model value that only moves
  // the latency that word alignment finds.
  localparam real TX_LATENCY = 12 * UI;
  localparam real T_BIT0 = CK250_FIRST + TX_LATENCY;
  localparam real UI_PS = UI * 1e12;
  localparam real T_BIT0_PS = T_BIT0 * 1e12;

  // The DRAM returns each bit it was sent this many UI later
  localparam int  DRAM_LATENCY = 24;

  // Phase grid of the lookup tables and the bit history they cover
  localparam int  PHASE_BITS = 7;
  localparam int  PHASES = 1 << PHASE_BITS;
  localparam real PHASES_PER_PS = PHASES / UI_PS;
  localparam int  GROUPS = 12;
  localparam int  HISTORY = 8 * GROUPS + 96;
  localparam int  KINDS = 4;
  localparam int  MAIN = 0, DRAM = 1, XTALK_A = 2, XTALK_B = 3;

  // Parameter keys
  localparam int  PULSE_CAP = 16384;
  localparam int  KEYS = 31;
  localparam int  K_VDD = 0, K_TEMP = 1, K_PU = 2, K_PD = 3, K_ZQOFF = 4, K_RZQ = 5,
                  K_DT = 6, K_MAIN = 7, K_ROHM = 8, K_XA = 9, K_XB = 10, K_DRAM = 11,
                  K_DRAMVDD = 12, K_VREF = 13, K_TRIM = 14, K_SOFF = 15, K_SSIG = 16,
                  K_SNOISE = 17, K_SAPER = 18, K_LAUNCH = 19, K_DLY = 20, K_CKF = 21,
                  K_MINPULSE = 22, K_RXDLY = 23, K_SAMPLE = 24, K_RJ = 25, K_ZQPU = 26,
                  K_ZQPD = 27, K_EDGES = 28, K_ZQSETTLE = 29, K_DLYPASS = 30;

  function string key_name(input int id);
    case (id)
      K_VDD: return "corner_vdd";
      K_TEMP: return "corner_temp";
      K_PU: return "r_unit_pu";
      K_PD: return "r_unit_pd";
      K_ZQOFF: return "zq_offset_v";
      K_RZQ: return "rzq_ohm";
      K_DT: return "pulse_dt";
      K_MAIN: return "pulse_main";
      K_ROHM: return "pulse_r_ohm";
      K_XA: return "xtalk_a";
      K_XB: return "xtalk_b";
      K_DRAM: return "pulse_dram";
      K_DRAMVDD: return "dram_vddq";
      K_VREF: return "vref_v";
      K_TRIM: return "trim_v";
      K_SOFF: return "slicer_offset_v";
      K_SSIG: return "slicer_sigma_v";
      K_SNOISE: return "slicer_noise_v";
      K_SAPER: return "slicer_aperture_s";
      K_LAUNCH: return "strobe_launch_s";
      K_DLY: return "dly_s";
      K_CKF: return "ckf_skew_s";
      K_MINPULSE: return "strobe_min_pulse_s";
      K_RXDLY: return "rx_delay_s";
      K_SAMPLE: return "sample_offset_s";
      K_RJ: return "rj_rms_s";
      K_ZQPU: return "r_zq_pu";
      K_ZQPD: return "r_zq_pd";
      K_EDGES: return "strobe_edges";
      K_ZQSETTLE: return "zq_settle_s";
      K_DLYPASS: return "dly_pass";
      default: return "";
    endcase
  endfunction

  // Entries a key must have (0 for a pulse of any length up to PULSE_CAP)
  function int key_size(input int id);
    case (id)
      K_PU, K_ZQPU: return 1024;
      K_PD, K_ZQPD: return 2048;
      K_VREF, K_TRIM: return 32;
      K_DLY, K_DLYPASS: return 64;
      K_EDGES: return 2;
      K_MAIN, K_XA, K_XB, K_DRAM: return 0;
      default: return 1;
    endcase
  endfunction

  function real key_min(input int id);
    case (id)
      K_VDD: return 1.5;
      K_TEMP: return -60.0;
      K_PU, K_PD, K_ZQPU, K_ZQPD: return 100.0;
      K_ZQOFF: return -0.1;
      K_RZQ: return 100.0;
      K_DT: return 1e-13;
      K_MAIN, K_DRAM: return -2.0;
      K_ROHM: return 10.0;
      K_XA, K_XB: return -0.5;
      K_DRAMVDD: return 0.5;
      K_VREF: return 0.0;
      K_TRIM: return -0.2;
      K_SOFF: return -0.1;
      K_SSIG, K_SNOISE, K_SAPER, K_DLY, K_MINPULSE, K_RXDLY, K_RJ: return 0.0;
      K_LAUNCH: return -2e-9;
      K_CKF: return -250e-12;
      K_SAMPLE: return -500e-12;
      K_EDGES, K_DLYPASS: return 0.0;
      K_ZQSETTLE: return 1e-9;
      default: return 0.0;
    endcase
  endfunction

  function real key_max(input int id);
    case (id)
      K_VDD: return 2.1;
      K_TEMP: return 150.0;
      K_PU, K_PD, K_ZQPU, K_ZQPD: return 100e3;
      K_ZQOFF: return 0.1;
      K_RZQ: return 10e3;
      K_DT: return UI / 32;
      K_MAIN, K_DRAM: return 2.0;
      K_ROHM: return 200.0;
      K_XA, K_XB: return 0.5;
      K_DRAMVDD: return 2.0;
      K_VREF: return 2.1;
      K_TRIM: return 0.2;
      K_SOFF: return 0.1;
      K_SSIG: return 0.1;
      K_SNOISE: return 0.05;
      K_SAPER: return 200e-12;
      K_LAUNCH: return 2e-9;
      K_DLY: return 20e-9;
      K_CKF: return 250e-12;
      K_MINPULSE: return 500e-12;
      K_RXDLY: return 1e-9;
      K_SAMPLE: return 500e-12;
      K_RJ: return 50e-12;
      K_EDGES: return 1000.0;
      K_ZQSETTLE: return 1e-5;
      K_DLYPASS: return 1.0;
      default: return 0.0;
    endcase
  endfunction

  function int key_capacity(input int id);
    return key_size(id) == 0 ? PULSE_CAP : key_size(id);
  endfunction

  function int key_id(input string name);
    for (int id = 0; id < KEYS; id++)
      if (name == key_name(id)) return id;
    return -1;
  endfunction

  // Flat store of every key
  int  base [0:KEYS-1];
  int  count [0:KEYS-1];
  real store [];
  bit  seen [];

  function real p(input int id, input int index);
    return store[base[id] + index];
  endfunction

  // Unit impedances at the current codes
  function real r_unit_pu(input logic [3:0] coarse, input logic [5:0] fine);
    return p(K_PU, coarse * 64 + fine);
  endfunction

  function real r_unit_pd(input logic [4:0] coarse, input logic [5:0] fine);
    return p(K_PD, coarse * 64 + fine);
  endfunction

  // Unit impedances of the replica's legs where zqrep nulls them
  function real r_zq_pu(input logic [3:0] coarse, input logic [5:0] fine);
    return p(K_ZQPU, coarse * 64 + fine);
  endfunction

  function real r_zq_pd(input logic [4:0] coarse, input logic [5:0] fine);
    return p(K_ZQPD, coarse * 64 + fine);
  endfunction

  // Test for known bits with the XOR reduction, because $isunknown misreads a concatenation
  // with a variable part-select in Icarus 13
  function bit known(input logic [63:0] value);
    return (^value) !== 1'bx;
  endfunction

  // Text checks
  function bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function bit is_word(input string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] >= "a" && text[i] <= "z") && !(text[i] >= "A" && text[i] <= "Z")
          && !is_digit(text[i]) && text[i] != "_") return 0;
    return 1;
  endfunction

  function bit is_index(input string text);
    if (text.len() == 0 || text.len() > 6) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function bit is_real(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // Parameter file
  string params_path;
  string far_end;
  bit    dram_mode;
  bit    loaded = 0;
  int    seed = 1;
  real   rzq_ohm, zq_settle, rdrv_force, rodt_force, eye_scale;
  int    edges_launched, edges_kept;
  bit    strobe_lost, launch_lost;
  bit    dly_passes [0:63];

  // Timing keys of the strobe, which a strobe that lost edges may come without
  function bit strobe_timing(input int id);
    return id == K_LAUNCH || id == K_DLY || id == K_CKF || id == K_DLYPASS;
  endfunction

  task check_key(input string path, input int id);
    if (count[id] == 0) $fatal(1, "model: %s: key %s is missing", path, key_name(id));
    if (key_size(id) != 0 && count[id] != key_size(id))
      $fatal(1, "model: %s: key %s has %0d entries, %0d expected", path, key_name(id), count[id],
             key_size(id));
    for (int index = 0; index < count[id]; index++)
      if (!seen[base[id] + index])
        $fatal(1, "model: %s: key %s index %0d is missing", path, key_name(id), index);
  endtask

  task read_params(input string path);
    int fd, line_number, fields, id, index, total;
    string line, key, index_text, value_text, extra;
    real value;

    // Lay out the store
    total = 0;
    for (id = 0; id < KEYS; id++) begin
      base[id] = total;
      count[id] = 0;
      total += key_capacity(id);
    end
    store = new[total];
    seen = new[total];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: parameter file %s cannot be opened", path);

    // Read every line
    line_number = 0;
    id = -1;
    while ($fgets(line, fd)) begin
      line_number++;
      key = "";
      index_text = "";
      value_text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s %s", key, index_text, value_text, extra);
      if (fields <= 0 || key.len() == 0) continue;
      if (key[0] == "#") continue;
      if (fields != 3 || !is_word(key) || !is_index(index_text) || !is_real(value_text))
        $fatal(1, "model: %s line %0d: cannot parse \"%s\" as key index value", path, line_number,
               line.substr(0, line.len() - (line[line.len() - 1] == "\n" ? 2 : 1)));
      if (id < 0 || key != key_name(id)) id = key_id(key);
      if (id < 0) $fatal(1, "model: %s line %0d: unknown key %s", path, line_number, key);
      index = index_text.atoi();
      value = value_text.atoreal();
      if (index >= key_capacity(id))
        $fatal(1, "model: %s line %0d: key %s index %0d is out of range (0 to %0d)", path,
               line_number, key, index, key_capacity(id) - 1);
      if (seen[base[id] + index])
        $fatal(1, "model: %s line %0d: key %s index %0d appears twice", path, line_number, key, index);
      if (value < key_min(id) || value > key_max(id))
        $fatal(1, "model: %s line %0d: key %s index %0d value %g is outside %g to %g", path,
               line_number, key, index, value, key_min(id), key_max(id));
      seen[base[id] + index] = 1;
      store[base[id] + index] = value;
      if (index + 1 > count[id]) count[id] = index + 1;
    end
    $fclose(fd);

    // Check the edge counts first, because they decide whether the strobe timing must be there
    check_key(path, K_EDGES);
    if (p(K_EDGES, 0) != $floor(p(K_EDGES, 0)) || p(K_EDGES, 1) != $floor(p(K_EDGES, 1))
        || p(K_EDGES, 0) < 1 || p(K_EDGES, 1) > p(K_EDGES, 0))
      $fatal(1, "model: %s: strobe_edges %g, %g is not a count of launch edges and of those kept at the far end",
             path, p(K_EDGES, 0), p(K_EDGES, 1));
    edges_launched = $rtoi(p(K_EDGES, 0));
    edges_kept = $rtoi(p(K_EDGES, 1));
    launch_lost = edges_kept < edges_launched;
    strobe_lost = launch_lost;

    // Check the codes that pass the strobe, because a line that passes none needs no timing either
    if (!launch_lost) begin
      check_key(path, K_DLYPASS);
      strobe_lost = 1;
      for (int code = 0; code < 64; code++) begin
        if (p(K_DLYPASS, code) != 0 && p(K_DLYPASS, code) != 1)
          $fatal(1, "model: %s: dly_pass %0d is %g, not 0 or 1", path, code, p(K_DLYPASS, code));
        dly_passes[code] = p(K_DLYPASS, code) == 1;
        if (dly_passes[code]) strobe_lost = 0;
      end
    end

    // Check that every other key and index is there
    for (id = 0; id < KEYS; id++)
      if (!(strobe_lost && strobe_timing(id) && count[id] == 0)) check_key(path, id);
    $display("model: read %0d lines of %s", line_number, path);
  endtask

  // Kind and latency of the data pulse, and the clean-slicer cache of each slicer
  int data_kind, data_latency;
  int clean_phase [0:2*NDQ-1];
  int main_cursor [0:2*NDQ-1];

  // Derived figures, with times in ps from here on
  real vdd, dt, t50_main, t50_dram, peak_main, peak_dram;
  real strobe_start, sample_shift, ckf_skew, min_pulse, noise_rms;
  real dly_table [0:63];
  int  steps;
  int  groups [0:KINDS-1];
  real table_ [];
  real far_low [0:KINDS*PHASES-1];
  real far_high [0:KINDS*PHASES-1];
  real all_low [0:KINDS*PHASES-1];
  real all_high [0:KINDS*PHASES-1];
  real full_low [0:KINDS-1];
  real full_high [0:KINDS-1];
  real dc_level [0:KINDS-1];

  function int kind_key(input int kind);
    case (kind)
      MAIN: return K_MAIN;
      DRAM: return K_DRAM;
      XTALK_A: return K_XA;
      default: return K_XB;
    endcase
  endfunction

  // Pulse value tau seconds after its launch, linearly interpolated
  function real pulse_at(input int id, input real tau);
    real position, fraction;
    int  index;
    position = tau / dt;
    if (position < 0) return 0.0;
    index = $floor(position);
    if (index >= count[id] - 1) return 0.0;
    fraction = position - index;
    return (1 - fraction) * p(id, index) + fraction * p(id, index + 1);
  endfunction

  // Far-end 50% point of a step launched at t = 0, and the time of the pulse peak (s)
  task edge_timing(input int id, output real t50, output real peak);
    real final_level, level, last;
    int  i, j, top;
    final_level = 0;
    for (j = count[id] - 1; j >= 0; j -= steps) final_level += p(id, j);
    top = 0;
    for (i = 1; i < count[id]; i++) if (p(id, i) > p(id, top)) top = i;
    peak = top * dt;
    t50 = -1;
    last = 0;
    for (i = 0; i < count[id] && t50 < 0; i++) begin
      level = 0;
      for (j = i; j >= 0; j -= steps) level += p(id, j);
      if (level >= final_level / 2) t50 = (i - 1 + (final_level / 2 - last) / (level - last)) * dt;
      last = level;
    end
    if (final_level <= 0 || t50 < 0)
      $fatal(1, "model: %s has no rising step, so its 50%% point is undefined", key_name(id));
  endtask

  // Lookup tables hold the sum of eight cursors at one phase for every byte of bit history.
  // Cursors and their ranges are taken for every phase at the start, and a phase's tables are
  // filled when it is first used, which saves most of the start-up time in Icarus.
  real cursors [];
  bit  filled [0:KINDS*PHASES-1];

  function int table_index(input int kind, input int phase, input int group);
    return ((kind * PHASES + phase) * GROUPS + group) * 256;
  endfunction

  function int cursor_index(input int kind, input int phase, input int j);
    return (kind * PHASES + phase) * 8 * GROUPS + j;
  endfunction

  task build_tables();
    real cursor, low, high, whole_low, whole_high;
    int  kind, id, phase, last;
    table_ = new[KINDS * PHASES * GROUPS * 256];
    cursors = new[KINDS * PHASES * 8 * GROUPS];
    for (kind = 0; kind < KINDS; kind++) begin
      id = kind_key(kind);

      // Leave out the samples after the last one above 1 uV
      last = count[id] - 1;
      while (last > 0 && $abs(p(id, last)) < 1e-6) last--;
      groups[kind] = (last / steps + 8) / 8;
      if (groups[kind] > GROUPS)
        $fatal(1, "model: %s is %0d UI long, the model holds %0d UI", key_name(id), last / steps + 1,
               8 * GROUPS);

      // Take the cursors at every phase and the range of the far ones
      full_low[kind] = 0;
      full_high[kind] = 0;
      for (phase = 0; phase < PHASES; phase++) begin
        low = 0;
        high = 0;
        whole_low = 0;
        whole_high = 0;
        filled[kind * PHASES + phase] = 0;
        for (int j = 0; j < 8 * groups[kind]; j++) begin
          cursor = pulse_at(id, (phase * 1.0 / PHASES + j) * UI);
          cursors[cursor_index(kind, phase, j)] = cursor;
          if (j >= 8 && cursor < 0) low += cursor;
          if (j >= 8 && cursor > 0) high += cursor;
          if (cursor < 0) whole_low += cursor;
          if (cursor > 0) whole_high += cursor;
        end
        far_low[kind * PHASES + phase] = low;
        far_high[kind * PHASES + phase] = high;
        all_low[kind * PHASES + phase] = whole_low;
        all_high[kind * PHASES + phase] = whole_high;
        if (whole_low < full_low[kind]) full_low[kind] = whole_low;
        if (whole_high > full_high[kind]) full_high[kind] = whole_high;
        if (phase == 0) dc_level[kind] = whole_low + whole_high;
      end
    end
  endtask

  // Fill the tables of one phase by adding one cursor at a time
  function int fill(input int kind, input int phase);
    int first;
    for (int group = 0; group < groups[kind]; group++) begin
      first = table_index(kind, phase, group);
      table_[first] = 0;
      for (int i = 0; i < 8; i++)
        for (int bits = 0; bits < 1 << i; bits++)
          table_[first + bits + (1 << i)] = table_[first + bits] + cursors[cursor_index(kind, phase, 8 * group + i)];
    end
    filled[kind * PHASES + phase] = 1;
    return 0;
  endfunction

  function int fill_phase(input int phase);
    for (int kind = 0; kind < KINDS; kind++)
      if (!filled[kind * PHASES + phase]) void'(fill(kind, phase));
    return 0;
  endfunction

  // Invariants of the parameter file
  task check_params();
    int last_pass;
    if ($abs(UI / dt - $rtoi(UI / dt + 0.5)) > 1e-6 * UI / dt)
      $fatal(1, "model: pulse_dt %g s does not divide the UI", dt);
    // A code that loses the strobe only paces rck, so its delay may be an estimate
    last_pass = -1;
    for (int code = 0; code < 64 && count[K_DLY] != 0; code++) begin
      if (last_pass >= 0 && dly_passes[code])
        assert (p(K_DLY, code) > p(K_DLY, last_pass))
          else $fatal(1, "model: dly_s is not monotonic at code %0d", code);
      if (dly_passes[code]) last_pass = code;
    end
    for (int code = 1; code < 32; code++)
      assert (p(K_VREF, code) > p(K_VREF, code - 1))
        else $fatal(1, "model: vref_v is not monotonic at code %0d", code);
    for (int code = 0; code < 32; code++)
      assert (p(K_VREF, code) < vdd) else $fatal(1, "model: vref_v %0d is above the supply", code);
    for (int kind = 0; kind < KINDS; kind++)
      if (count[kind_key(kind)] < steps) $fatal(1, "model: %s is shorter than one UI", key_name(kind_key(kind)));
  endtask

  function string strobe_reason();
    if (!launch_lost) return "the strobe path loses the strobe at every dly code";
    return $sformatf("the strobe lost %0d of %0d edges at the far end", edges_launched - edges_kept,
                     edges_launched);
  endfunction

  // Plusargs and start-up
  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "model: +params=PATH is required");
    if (!$value$plusargs("far_end=%s", far_end)) far_end = "loopback";
    if (far_end != "loopback" && far_end != "dram")
      $fatal(1, "model: +far_end=%s is neither loopback nor dram", far_end);
    dram_mode = far_end == "dram";
    void'($value$plusargs("seed=%d", seed));
    if ($test$plusargs("vdd_ramp") || $test$plusargs("temp_ramp"))
      $fatal(1, "model: supply and temperature ramps are not modelled yet");

    read_params(params_path);
    vdd = p(K_VDD, 0);
    dt = p(K_DT, 0);
    steps = $rtoi(UI / dt + 0.5);
    check_params();

    rzq_ohm = p(K_RZQ, 0);
    void'($value$plusargs("rzq_ohm=%f", rzq_ohm));
    zq_settle = p(K_ZQSETTLE, 0);
    void'($value$plusargs("zq_settle_s=%f", zq_settle));
    rdrv_force = 0;
    rodt_force = 0;
    eye_scale = 1;
    void'($value$plusargs("rdrv_ohm=%f", rdrv_force));
    void'($value$plusargs("rodt_ohm=%f", rodt_force));
    void'($value$plusargs("eye_scale=%f", eye_scale));
    if (rzq_ohm <= 0 || rdrv_force < 0 || rodt_force < 0 || eye_scale <= 0 || zq_settle <= 0)
      $fatal(1, "model: +rzq_ohm, +rdrv_ohm, +rodt_ohm, +eye_scale and +zq_settle_s must be positive");

    edge_timing(K_MAIN, t50_main, peak_main);
    edge_timing(K_DRAM, t50_dram, peak_dram);
    build_tables();
    sample_shift = (p(K_SAMPLE, 0) - p(K_RXDLY, 0)) * 1e12;
    ckf_skew = p(K_CKF, 0) * 1e12;
    min_pulse = p(K_MINPULSE, 0) * 1e12;
    noise_rms = p(K_SNOISE, 0);
    for (int code = 0; code < 64; code++) dly_table[code] = p(K_DLY, code) * 1e12;

    // Strobe edge m crosses the far-end pad at strobe_start + m * UI, rising for even m.
    // The DRAM's read strobe is edge-aligned with the data it returns. A timing key that a strobe
    // with lost edges left out reads as zero here and then only paces rck.
    data_kind = dram_mode ? DRAM : MAIN;
    data_latency = dram_mode ? DRAM_LATENCY : 0;
    strobe_start = 1e12 * (dram_mode ? T_BIT0 + DRAM_LATENCY * UI + t50_dram : T_BIT0 + t50_main + p(K_LAUNCH, 0));
    $display("model: corner %.3f V %.0f C, far end %s, data 50%% point %.1f ps after launch, seed %0d",
             vdd, p(K_TEMP, 0), far_end, 1e12 * (dram_mode ? t50_dram : t50_main), seed);
    if (strobe_lost) $display("model: %s, so the slicers receive no data", strobe_reason());
    loaded = 1;
  end

  // Word clock from the serialisers
  initial begin
    ck250 = 0;
    #(CK250_FIRST * 1e12);
    forever begin
      ck250 = 1;
      #(WORD * 0.5e12);
      ck250 = 0;
      #(WORD * 0.5e12);
    end
  end

  // PRBS15 neighbours, one bit a UI from the launch of bit 0
  logic [14:0] lfsr_a = 15'h1ACE;
  logic [14:0] lfsr_b = 15'h2BAD;

  function logic [14:0] prbs15_next(input logic [14:0] state);
    return {state[13:0], state[14] ^ state[13]};
  endfunction

  // Bit histories, bit 0 the newest. Driven bits (data and oe) and tap bits (inverted
  // previous bit and oe) are kept apart so that one table serves every tap code.
  logic [HISTORY-1:0] drive_history [0:NDQ-1];
  logic [HISTORY-1:0] tap_history [0:NDQ-1];
  logic [HISTORY-1:0] a_history = '0;
  logic [HISTORY-1:0] b_history = '0;
  logic               last_bit [0:NDQ-1];
  bit                 oe_before [0:NDQ-1];
  int                 newest = -1;

  initial
    for (int i = 0; i < NDQ; i++) begin
      drive_history[i] = '0;
      tap_history[i] = '0;
      last_bit[i] = 0;
      oe_before[i] = 0;
    end

  // Reverse a word, so that d[7] (the last bit sent) lands at bit 0 of a history
  function logic [7:0] newest_first(input logic [7:0] word);
    return {word[0], word[1], word[2], word[3], word[4], word[5], word[6], word[7]};
  endfunction

  // Capture each word on the rising ck250, d[0] first, with unknown bits sent as zeros.
  // The output stage's clock is gated off while oe is low, and its retimers refill only after
  // oe rises, so the first word taken with oe high leaves the pad as with oe low.
  always @(posedge ck250) if (loaded) begin
    logic [7:0] word, enabled, neighbour_a, neighbour_b;
    for (int i = 0; i < NDQ; i++) begin
      word = d[i * 8 +: 8];
      if (!known(word)) for (int j = 0; j < 8; j++) word[j] = word[j] === 1'b1;
      enabled = {8{oe[i] === 1'b1 && oe_before[i]}};
      oe_before[i] = oe[i] === 1'b1;
      drive_history[i] = {drive_history[i][HISTORY-9:0], newest_first(word & enabled)};
      tap_history[i] = {tap_history[i][HISTORY-9:0], newest_first(~{word[6:0], last_bit[i]} & enabled)};
      last_bit[i] = word[7];
    end
    for (int j = 7; j >= 0; j--) begin
      lfsr_a = prbs15_next(lfsr_a);
      lfsr_b = prbs15_next(lfsr_b);
      neighbour_a[j] = lfsr_a[0];
      neighbour_b[j] = lfsr_b[0];
    end
    a_history = {a_history[HISTORY-9:0], neighbour_a};
    b_history = {b_history[HISTORY-9:0], neighbour_b};
    newest += 8;
  end

  // Driver, termination and references of each DQ at its codes
  real scale [0:NDQ-1];
  real scale_drive [0:NDQ-1];
  real scale_tap [0:NDQ-1];
  real bias [0:NDQ-1];
  real threshold_r [0:NDQ-1];
  real threshold_f [0:NDQ-1];
  real reference [0:NDQ-1];
  real offset_r [0:NDQ-1];
  real offset_f [0:NDQ-1];
  bit  codes_known [0:NDQ-1];

  // Without ODT the far end is taken as open (1 Mohm), where the pulse shape is least valid
  function real termination(input int i);
    if (rodt_force > 0) return rodt_force;
    if (odt[i] !== 1'b1) return 1e6;
    return r_unit_pd(zcd, zpd) / UNITS;
  endfunction

  function real driver(input int i);
    if (rdrv_force > 0) return rdrv_force;
    return r_unit_pu(zcu, zpu) / UNITS;
  endfunction

  task update_codes(input int i);
    real r_term, low, high;
    int  taps, kind;
    codes_known[i] = known({zcu, zcd, zpu, zpd, tap[i*4 +: 4], vsel[i*5 +: 5], trim0[i*5 +: 5],
                            trim1[i*5 +: 5], odt[i], cal[i]});
    clean_phase[2 * i] = -1;
    clean_phase[2 * i + 1] = -1;
    if (!codes_known[i] || !loaded) return;

    // pulse_main was taken from a driver of pulse_r_ohm into the 50 ohm calibration target, and
    // pulse_dram from 40 ohm into 50 ohm. Each is scaled by the DC divider of the present
    // impedances, which keeps its shape: a mismatch changes the level but its reflections are
    // not modelled.
    r_term = termination(i);
    if (dram_mode) scale[i] = eye_scale * (r_term / (r_term + 40.0)) / (50.0 / 90.0);
    else scale[i] = eye_scale * (r_term / (r_term + driver(i))) / (50.0 / (50.0 + p(K_ROHM, 0)));

    // Thevenin level of bit n is vdd * ((48 - k) * b[n] + k * !b[n-1]) / 48
    taps = tap[i*4 +: 4];
    scale_drive[i] = dram_mode ? scale[i] : scale[i] * (UNITS - taps) / UNITS;
    scale_tap[i] = dram_mode ? 0.0 : scale[i] * taps / UNITS;

    // Shrink the eye about its mean level
    // +eye_scale stands for an eye closed by the channel, so the pattern's mean (half the
    // all-ones level, tap or not) stays where the unscaled signal puts it.
    bias[i] = (1.0 - eye_scale) * 0.5 * dc_level[dram_mode ? DRAM : MAIN] * scale[i] / eye_scale;

    // Every pattern must keep the pad within the clamps, a junction drop outside the rails
    kind = dram_mode ? DRAM : MAIN;
    low = bias[i] + scale[i] * full_low[kind] + full_low[XTALK_A] + full_low[XTALK_B];
    high = bias[i] + scale[i] * full_high[kind] + full_high[XTALK_A] + full_high[XTALK_B];
    assert (low > -0.6 && high < vdd + 0.6)
      else $fatal(1, "model: DQ %0d pad may reach %g to %g V, outside the clamps", i, low, high);

    // Set the slicer references
    reference[i] = p(K_VREF, vsel[i*5 +: 5]);
    threshold_r[i] = reference[i] + p(K_TRIM, trim0[i*5 +: 5]);
    threshold_f[i] = reference[i] + p(K_TRIM, trim1[i*5 +: 5]);
    assert (threshold_r[i] > 0 && threshold_r[i] < vdd && threshold_f[i] > 0 && threshold_f[i] < vdd)
      else $fatal(1, "model: DQ %0d slicer reference is outside the rails", i);
  endtask

  // Slicer noise comes from a table of unit normal draws made once from the seed, because a
  // draw per decision costs more than the rest of the decision in Icarus. Each slicer pair
  // starts at its own place in the table.
  localparam int NOISE_SAMPLES = 65521;
  real unit_noise [0:NOISE_SAMPLES-1];

  initial begin
    integer noise_seed;
    wait (loaded);
    noise_seed = seed;
    for (int i = 0; i < NOISE_SAMPLES; i++) unit_noise[i] = $dist_normal(noise_seed, 0, 1000000) * 1e-6;
  end

  // A slicer whose decision cannot depend on the pattern or the noise at its phase takes the
  // transmitted bit of its main cursor directly. The test is a bound over every pattern with
  // the driven and tap bits taken as free, and 8 sigma of noise (under 1e-15 a decision),
  // and it is redone whenever the phase or a code changes. It returns the main cursor, or -1
  // when the full sum is needed.
  localparam real CLEAN_SIGMA = 8.0;

  function int clean_cursor(input int i, input int slicer, input int phase);
    real cursor, best, ones, zeros, threshold;
    int  top;
    threshold = slicer ? threshold_f[i] + offset_f[i] : threshold_r[i] + offset_r[i];
    top = 0;
    best = -1e9;
    for (int j = 0; j < 8 * groups[data_kind]; j++) begin
      cursor = cursors[cursor_index(data_kind, phase, j)];
      if (cursor > best) begin
        best = cursor;
        top = j;
      end
    end
    ones = bias[i] + all_low[XTALK_A * PHASES + phase] + all_low[XTALK_B * PHASES + phase];
    zeros = bias[i] + all_high[XTALK_A * PHASES + phase] + all_high[XTALK_B * PHASES + phase];
    for (int j = 0; j < 8 * groups[data_kind]; j++) begin
      cursor = cursors[cursor_index(data_kind, phase, j)];
      if (j == top) ones += scale_drive[i] * cursor;
      else begin
        if (scale_drive[i] * cursor < 0) ones += scale_drive[i] * cursor;
        if (scale_drive[i] * cursor > 0) zeros += scale_drive[i] * cursor;
      end
      if (scale_tap[i] * cursor < 0) ones += scale_tap[i] * cursor;
      if (scale_tap[i] * cursor > 0) zeros += scale_tap[i] * cursor;
    end
    if (ones - threshold > CLEAN_SIGMA * noise_rms && threshold - zeros > CLEAN_SIGMA * noise_rms) return top;
    return -1;
  endfunction

  // Per-DQ strobe path, slicers and demux
  logic [3:0] word_out [0:NDQ-1];
  bit         demux_state [0:NDQ-1];
  real        far_low_x [0:PHASES-1];
  real        far_high_x [0:PHASES-1];

  initial begin
    wait (loaded);
    for (int phase = 0; phase < PHASES; phase++) begin
      far_low_x[phase] = far_low[XTALK_A * PHASES + phase] + far_low[XTALK_B * PHASES + phase];
      far_high_x[phase] = far_high[XTALK_A * PHASES + phase] + far_high[XTALK_B * PHASES + phase];
    end
  end

  genvar g;
  generate
    for (g = 0; g < NDQ; g++) begin : lane
      int     noise_index;
      integer offset_seed;
      real    change_time [0:7];
      real    change_delay [0:7];
      real    last_change, present_delay;
      int     changes;

      // Codes of this DQ
      always @(zcu, zcd, zpu, zpd, tap[g*4 +: 4], vsel[g*5 +: 5], trim0[g*5 +: 5], trim1[g*5 +: 5],
               odt[g], cal[g], loaded)
        update_codes(g);

      // dly history, so that each strobe edge takes the code it met on entering the line
      initial changes = 0;
      always @(dly[g*6 +: 6], loaded) if (loaded && known(dly[g*6 +: 6])) begin
        last_change = $realtime;
        present_delay = dly_table[dly[g*6 +: 6]];
        change_time[changes % 8] = last_change;
        change_delay[changes % 8] = present_delay;
        changes++;
      end

      function real delay_at(input real t_in);
        if (t_in >= last_change) return present_delay;
        for (int back = 2; back <= 8 && back <= changes; back++)
          if (change_time[(changes - back) % 8] <= t_in) return change_delay[(changes - back) % 8];
        return change_delay[(changes > 8 ? changes - 8 : 0) % 8];
      endfunction

      // Slicer decision for the pad voltage at time t (ps). A slicer that is clean at this phase
      // takes its main cursor's bit. Otherwise the nearest eight cursors and the crosstalk are
      // summed first, and the far cursors only when their range can still change the result,
      // which gives exactly the result of the full sum.
      function logic decide(input int slicer, input real t);
        int  slot, phase, shift, data_shift, row, x_row_a, x_row_b, group, which;
        real v, threshold;
        if (!codes_known[g]) return 1'bx;

        // Answer at random on data after a strobe that lost edges, because its demux slips
        if ((strobe_lost || !dly_passes[dly[g*6 +: 6]]) && !cal[g]) begin
          noise_index = noise_index == NOISE_SAMPLES - 1 ? 0 : noise_index + 1;
          return unit_noise[noise_index] > 0;
        end
        which = 2 * g + slicer;
        if (!cal[g] && t >= T_BIT0_PS) begin
          slot = $rtoi((t - T_BIT0_PS) * PHASES_PER_PS + 0.5);
          phase = slot & (PHASES - 1);
          shift = newest - (slot >> PHASE_BITS);
          assert (shift >= 0) else $fatal(1, "model: DQ %0d sampled at %g ps, past the last word sent", g, t);
          if (phase != clean_phase[which]) begin
            clean_phase[which] = phase;
            main_cursor[which] = clean_cursor(g, slicer, phase);
          end
          if (main_cursor[which] >= 0) return drive_history[g][shift + data_latency + main_cursor[which]];
          data_shift = shift + data_latency;
        end

        threshold = slicer ? threshold_f[g] + offset_f[g] : threshold_r[g] + offset_r[g];
        noise_index = noise_index == NOISE_SAMPLES - 1 ? 0 : noise_index + 1;
        v = noise_rms * unit_noise[noise_index];
        if (cal[g]) return reference[g] + v > threshold;
        if (t < T_BIT0_PS) return v > threshold;
        if (!filled[data_kind * PHASES + phase]) void'(fill_phase(phase));
        row = table_index(data_kind, phase, 0);
        x_row_a = table_index(XTALK_A, phase, 0);
        x_row_b = table_index(XTALK_B, phase, 0);

        // Sum the near cursors and the crosstalk
        v += bias[g] + scale_drive[g] * table_[row + drive_history[g][data_shift +: 8]]
             + scale_tap[g] * table_[row + tap_history[g][data_shift +: 8]]
             + table_[x_row_a + a_history[shift +: 8]] + table_[x_row_b + b_history[shift +: 8]];
        if (v + scale[g] * far_low[data_kind * PHASES + phase] + far_low_x[phase] > threshold) return 1'b1;
        if (v + scale[g] * far_high[data_kind * PHASES + phase] + far_high_x[phase] <= threshold) return 1'b0;

        // Add the far cursors
        for (group = 1; group < groups[data_kind] && data_shift + 8 * group < HISTORY; group++)
          v += scale_drive[g] * table_[row + 256 * group + drive_history[g][data_shift + 8 * group +: 8]]
               + scale_tap[g] * table_[row + 256 * group + tap_history[g][data_shift + 8 * group +: 8]];
        for (group = 1; group < groups[XTALK_A] && shift + 8 * group < HISTORY; group++)
          v += table_[x_row_a + 256 * group + a_history[shift + 8 * group +: 8]];
        for (group = 1; group < groups[XTALK_B] && shift + 8 * group < HISTORY; group++)
          v += table_[x_row_b + 256 * group + b_history[shift + 8 * group +: 8]];
        return v > threshold;
      endfunction

      // Strobe edges leave the line in pairs, a ckr edge and the ckf edge after it. When a dly
      // step brings two edges closer than the buffers pass, the pulse between them is
      // swallowed, which removes one ckr edge and so flips the demux phase. The model drops the
      // ckf edge after the short gap and the ckr edge after that, which gives the same phase.
      real t_in, t_rise, t_fall, t_next_rise;
      int  swallowed = 0;

      // Next ckf edge and the ckr edge after it, less any swallowed pulse
      task next_edges();
        t_in += UI_PS;
        t_fall = t_in + (t_in >= last_change ? present_delay : delay_at(t_in)) + ckf_skew;
        t_next_rise = t_in + UI_PS + (t_in + UI_PS >= last_change ? present_delay : delay_at(t_in + UI_PS));
        // Compare the gaps less the fixed ckf skew, which the buffers never see as a pulse
        // narrowing, because strobe_min_pulse_s is a pulse width at the strobe pad.
        while (t_fall - ckf_skew - t_rise < min_pulse || t_next_rise - t_fall + ckf_skew < min_pulse) begin
          swallowed++;
          $display("model: DQ %0d lost a strobe pulse at %.3f ns after a dly step", g, t_rise * 1e-3);
          t_in += 2 * UI_PS;
          t_fall = t_in + delay_at(t_in) + ckf_skew;
          t_next_rise = t_in + UI_PS + delay_at(t_in + UI_PS);
        end
        t_in += UI_PS;
      endtask

      // The process wakes on the ckr edge that raises rck and handles the whole rck period
      // from there, scheduling the ckr edge that lowers rck. Decisions are taken up to two UI
      // early, which is safe because the bits they need were sent long before and the strobe
      // path delay (several UI) fixes the later edges already. Straight after rrst or a
      // swallowed pulse it goes one ckr edge at a time until rck is low again.
      initial begin
        logic q;

        rck[g] = 0;
        rq[g*4 +: 4] = '0;
        word_out[g] = '0;
        demux_state[g] = 0;
        wait (loaded);
        noise_index = (seed * 7919 + 613 * g) % NOISE_SAMPLES;
        if (noise_index < 0) noise_index += NOISE_SAMPLES;
        offset_seed = seed * 104729 + g;
        offset_r[g] = p(K_SOFF, 0) + p(K_SSIG, 0) * $dist_normal(offset_seed, 0, 1000000) * 1e-6;
        offset_f[g] = p(K_SOFF, 0) + p(K_SSIG, 0) * $dist_normal(offset_seed, 0, 1000000) * 1e-6;
        wait (changes > 0);

        // Start from the first ckr edge after dly is known, on an even strobe edge
        t_in = strobe_start;
        if ($realtime > t_in + present_delay)
          t_in += 2 * UI_PS * $ceil(($realtime - t_in - present_delay) / (2 * UI_PS));
        t_rise = t_in + delay_at(t_in);
        forever begin
          if (t_rise > $realtime) #(t_rise - $realtime);
          assert (rrst !== 1'b0 || codes_known[g])
            else $fatal(1, "model: DQ %0d has an unknown code while its demux runs", g);
          q = decide(0, t_rise + sample_shift);
          if (rrst !== 1'b0) next_edges();
          else if (demux_state[g]) begin
            rck[g] <= 1'b0;
            word_out[g][2] = q;
            demux_state[g] = 0;
            next_edges();
            word_out[g][3] = decide(1, t_fall + sample_shift);
          end else begin
            rck[g] <= 1'b1;
            rq[g*4 +: 4] <= #(RQ_DELAY * 1e12) word_out[g];
            word_out[g][0] = q;
            next_edges();
            word_out[g][1] = decide(1, t_fall + sample_shift);

            // ckr edge that lowers rck
            t_rise = t_next_rise;
            rck[g] <= #(t_rise > $realtime ? t_rise - $realtime : 0.0) 1'b0;
            word_out[g][2] = decide(0, t_rise + sample_shift);
            next_edges();
            word_out[g][3] = decide(1, t_fall + sample_shift);
          end
          t_rise = t_next_rise;
        end
      end
    end
  endgenerate

  // rrst restarts every demux in a known phase
  always @(posedge rrst)
    for (int i = 0; i < NDQ; i++) begin
      demux_state[i] = 0;
      rck[i] <= 1'b0;
    end

  // Impedance calibration replica and comparator, with zq_offset_v added to zqrep's tap
  // Two pull-up units null against rzq at VDD/3, and four pull-down units against the two
  // pull-up units at ZQ_NULL_PD, where the legs take their V/I from the tables made there.
  localparam real ZQ_NULL_PD = 0.3293;

  // Each leg settles towards the table value of its new codes on the line of the replica's own
  // DAC. The whole leg follows the one time constant, coarse fingers too, which zqrep switches
  // at once, so the model is slow on coarse steps.
  real up_old, up_new, up_change, down_old, down_new, down_change;
  bit  up_known = 0, down_known = 0;

  function real effective(input real r_old, input real r_new, input real t_change);
    return r_new + (r_old - r_new) * $exp(-($realtime - t_change) * 1e-12 / zq_settle);
  endfunction

  // Start a leg's settling from wherever it stands towards its new table value
  task automatic retarget(inout real r_old, inout real r_new, inout real t_change, inout bit leg_known,
                          input real target);
    r_old = leg_known ? effective(r_old, r_new, t_change) : target;
    r_new = target;
    t_change = $realtime;
    leg_known = 1;
  endtask

  always @(zq_zcu, zq_zpu, loaded) if (loaded) begin
    if (!known({zq_zcu, zq_zpu})) up_known = 0;
    else retarget(up_old, up_new, up_change, up_known, r_zq_pu(zq_zcu, zq_zpu) / 2);
  end

  always @(zq_zcd, zq_zpd, loaded) if (loaded) begin
    if (!known({zq_zcd, zq_zpd})) down_known = 0;
    else retarget(down_old, down_new, down_change, down_known, r_zq_pd(zq_zcd, zq_zpd) / 4);
  end

  initial zcmp = 0;
  always @(posedge zck) if (loaded) begin
    real r_up, r_down, node;
    if (!known(zsel) || !up_known || !down_known) zcmp <= 1'bx;
    else begin
      r_up = effective(up_old, up_new, up_change);
      r_down = effective(down_old, down_new, down_change);
      node = zsel ? vdd * r_down / (r_up + r_down) : vdd * rzq_ohm / (rzq_ohm + r_up);
      zcmp <= node > vdd * (zsel ? ZQ_NULL_PD : 1.0 / 3) + p(K_ZQOFF, 0);
    end
  end

  // Eye of one DQ at its present codes over the lane's pattern, folded on every other slot of
  // the phase grid (64 points a UI)
  localparam int SETTLE = 20;
  localparam int FOLDED = 254;
  localparam int PATTERN = SETTLE + FOLDED + 16;
  localparam int EYE_STEP = 2;
  localparam int EYE_PHASES = PHASES / EYE_STEP;
  localparam int SPAN = 2 * EYE_PHASES;

  logic [PATTERN-1:0]         pattern_data;
  logic [PATTERN+HISTORY-1:0] pattern_drive, pattern_taps, pattern_a, pattern_b;
  real                        eye_high [0:SPAN-1];
  real                        eye_low [0:SPAN-1];

  // Lane pattern, stored so that bit n of the pattern sits at PATTERN - 1 - n
  task make_pattern();
    logic [6:0] lfsr7;
    logic [14:0] lfsr_a_local, lfsr_b_local;
    logic previous;
    lfsr7 = 7'h7F;
    lfsr_a_local = 15'h1ACE;
    lfsr_b_local = 15'h2BAD;
    pattern_drive = '0;
    pattern_taps = '0;
    pattern_a = '0;
    pattern_b = '0;
    previous = 0;
    for (int n = 0; n < PATTERN; n++) begin
      pattern_data[n] = lfsr7[6] ^ lfsr7[5];
      lfsr7 = {lfsr7[5:0], pattern_data[n]};
      pattern_drive[PATTERN - 1 - n] = pattern_data[n];
      pattern_taps[PATTERN - 1 - n] = !previous;
      previous = pattern_data[n];
      lfsr_a_local = prbs15_next(lfsr_a_local);
      lfsr_b_local = prbs15_next(lfsr_b_local);
      pattern_a[PATTERN - 1 - n] = lfsr_a_local[0];
      pattern_b[PATTERN - 1 - n] = lfsr_b_local[0];
    end
  endtask

  // Margin of the folded eye against a threshold, less a guard band
  function real open_margin(input real threshold, input real guard, input int s);
    real above, below;
    above = eye_high[s] - threshold;
    below = threshold - eye_low[s];
    return (above < below ? above : below) - guard;
  endfunction

  // Interpolated end of an open run, direction -1 for its left end and +1 for its right end
  function real run_edge(input real threshold, input real guard, input int s, input int direction);
    real held, lost;
    if (s + direction < 0 || s + direction >= SPAN) return s;
    held = open_margin(threshold, guard, s);
    lost = open_margin(threshold, guard, s + direction);
    return s + direction * held / (held - lost);
  endfunction

  // Open run through phase s, or the longest within half a UI of it, as the lane's eye measurement takes it
  task open_run(input real threshold, input real guard, input int s, output bit found,
                output real opening, output real closing);
    int  a, b, best_left, best_right;
    bit  holding;
    best_left = 0;
    best_right = -1;
    holding = 0;
    a = 0;
    while (a < SPAN) begin
      if (open_margin(threshold, guard, a) <= 0) begin
        a++;
        continue;
      end
      b = a;
      while (b + 1 < SPAN && open_margin(threshold, guard, b + 1) > 0) b++;
      if (b >= s - EYE_PHASES / 2 && a <= s + EYE_PHASES / 2) begin
        if (a <= s && s <= b) begin
          best_left = a;
          best_right = b;
          holding = 1;
        end else if (!holding && b - a > best_right - best_left) begin
          best_left = a;
          best_right = b;
        end
      end
      a = b + 1;
    end
    found = best_right >= best_left;
    opening = found ? run_edge(threshold, guard, best_left, -1) : s;
    closing = found ? run_edge(threshold, guard, best_right, 1) : s;
  endtask

  task report_eye(input int dq);
    real v, drive_sum, tap_sum, centre, opening, closing, width, offset, margin, worst_margin, guard, position;
    real instant [0:1];
    real threshold [0:1];
    int  s, n, start, peak, best, index, phase, lag, shift, row, x_row_a, x_row_b;
    bit  found;
    string reason;

    if (!loaded || dq < 0 || dq >= NDQ || !codes_known[dq])
      $fatal(1, "model: report_eye(%0d) needs a DQ whose codes are known", dq);
    make_pattern();

    // Fold the bits over two UI around the pulse peak, on the phase grid after each launch
    start = $rtoi(((dram_mode ? peak_dram : peak_main) / UI - 1) * PHASES);
    if (start < 0) start = 0;
    for (s = 0; s < SPAN; s++) begin
      phase = (start + EYE_STEP * s) % PHASES;
      lag = (start + EYE_STEP * s) / PHASES;
      assert (SETTLE + FOLDED + lag < PATTERN) else $fatal(1, "model: eye pattern too short for the pulse");
      void'(fill_phase(phase));
      row = table_index(data_kind, phase, 0);
      x_row_a = table_index(XTALK_A, phase, 0);
      x_row_b = table_index(XTALK_B, phase, 0);
      eye_high[s] = 1e9;
      eye_low[s] = -1e9;
      for (n = SETTLE; n < SETTLE + FOLDED; n++) begin
        shift = PATTERN - 1 - n - lag;
        drive_sum = 0;
        tap_sum = 0;
        v = bias[dq];
        for (int group = 0; group < groups[data_kind]; group++) begin
          drive_sum += table_[row + 256 * group + pattern_drive[shift + 8 * group +: 8]];
          if (scale_tap[dq] != 0) tap_sum += table_[row + 256 * group + pattern_taps[shift + 8 * group +: 8]];
        end
        for (int group = 0; group < groups[XTALK_A]; group++)
          v += table_[x_row_a + 256 * group + pattern_a[shift + 8 * group +: 8]];
        for (int group = 0; group < groups[XTALK_B]; group++)
          v += table_[x_row_b + 256 * group + pattern_b[shift + 8 * group +: 8]];
        v += scale_drive[dq] * drive_sum + scale_tap[dq] * tap_sum;
        if (pattern_data[n] && v < eye_high[s]) eye_high[s] = v;
        if (!pattern_data[n] && v > eye_low[s]) eye_low[s] = v;
      end
    end

    // Find the tallest phase and the open run at vref through it
    peak = 0;
    for (s = 1; s < SPAN; s++) if (eye_high[s] - eye_low[s] > eye_high[peak] - eye_low[peak]) peak = s;
    open_run(reference[dq], 0.0, peak, found, opening, closing);
    centre = found ? (opening + closing) / 2 : peak;
    width = found ? (closing - opening) / EYE_PHASES : 0.0;
    if (width > 1.0) width = 1.0;

    // Close the eye behind a strobe that lost edges
    // The data eye is still printed for reference, but no instant samples it, so the margin is
    // that of a closed eye and the sampling instant is taken half a UI from the centre.
    if (strobe_lost || !dly_passes[dly[dq*6 +: 6]]) begin
      if (strobe_lost) reason = strobe_reason();
      else reason = $sformatf("the strobe path loses the strobe at dly %0d", dly[dq*6 +: 6]);
      $display("model: %s, so the eye is closed (the data alone gives %.2f mV and %.3f UI at vref)",
               reason, 1e3 * (eye_high[peak] - eye_low[peak]), width);
      $display("model.eye_height_mv = %.2f", 0.0);
      $display("model.eye_width_ui = %.3f", 0.0);
      $display("model.margin_ui = %.3f", -0.5);
      $display("model.rj_rms_ps = %.2f", 1e12 * p(K_RJ, 0));
      $display("model.noise_rms_mv = %.2f", 1e3 * noise_rms);
      $display("model.sample_offset_ui = %.3f", 0.5);
      return;
    end

    // Heights on a flat eye differ only by rounding, so ties within 1 uV go to the centre
    best = peak;
    for (s = 0; s < SPAN; s++)
      if (eye_high[s] - eye_low[s] >= eye_high[peak] - eye_low[peak] - 1e-6
          && $abs(s - centre) < $abs(best - centre)) best = s;

    // Place the sampling instants of both slicers on the fold grid, within half a UI of the centre
    instant[0] = strobe_start + dly_table[dly[dq*6 +: 6]] + sample_shift;
    instant[1] = instant[0] + UI_PS + ckf_skew;
    threshold[0] = threshold_r[dq] + offset_r[dq];
    threshold[1] = threshold_f[dq] + offset_f[dq];
    guard = Q_1E12 * noise_rms;
    worst_margin = 1e9;
    for (int slicer = 0; slicer < 2; slicer++) begin
      position = ((instant[slicer] - T_BIT0_PS) / UI_PS * PHASES - start) / EYE_STEP;
      position -= EYE_PHASES * $floor((position - centre) / EYE_PHASES + 0.5);
      if (slicer == 0) offset = (position - centre) / EYE_PHASES;

      // Bathtub at 1e-12: noise narrows the opening, jitter and aperture take its ends. The
      // slicers decide at one instant in traffic, so the aperture shows only here.
      index = $rtoi($floor(position + 0.5));
      if (index < 0) index = 0;
      if (index >= SPAN) index = SPAN - 1;
      open_run(threshold[slicer], guard, index, found, opening, closing);
      if (!found) margin = -0.5;
      else margin = ((position - opening < closing - position) ? position - opening : closing - position)
                    / EYE_PHASES - (Q_1E12 * p(K_RJ, 0) + p(K_SAPER, 0) / 2) / UI;
      if (margin < worst_margin) worst_margin = margin;
    end

    $display("model.eye_height_mv = %.2f", 1e3 * (eye_high[best] - eye_low[best]));
    $display("model.eye_width_ui = %.3f", width);
    $display("model.margin_ui = %.3f", worst_margin);
    $display("model.rj_rms_ps = %.2f", 1e12 * p(K_RJ, 0));
    $display("model.noise_rms_mv = %.2f", 1e3 * noise_rms);
    $display("model.sample_offset_ui = %.3f", offset);
  endtask

endmodule
