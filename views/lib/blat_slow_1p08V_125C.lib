/* Made by Blat's characterizer (char/), ngspice with the kit's PSP models.
   Delay 50 % in -> 50 % out; transition 20-80 %; input ramps linear, 20-80 % = index_1.
   Internal energy per edge = VDD/2 * (Qvdd + Qvss - Cload*VDD): Qvdd drawn from VDD and
   Qvss returned into VSS from the start of the input ramp until all settled, each less the
   static current; Cload*VDD only when the output switched. An output arc's energy is the
   whole event's; pin internal_power is for input toggles that switch no output (its when).
   Pin capacitance = input-source charge over a full edge (Miller charge included) / VDD,
   in the pin's heaviest input state (mean over that state's runs); range over all runs.
   Non-unate arcs: worst (max) of both senses per point, plus each sense with its when.
   Leakage = static power from all sources (VDD, and inputs held at VDD) per input state.
   Latches (char/latch.py): the stored state is written by a transient from the unique DC
   point at enable=1 (leakage per D, GATE, Q state likewise, averaged after it settled).
   Constraints: Q load 0.005 pF, times at 50 % VDD, searches to 1 ps (batched copies).
   setup_falling: D's edge s before GATE's falling edge (GATE high before, Q = old D);
     passes when Q ends at the new value (within 10 % of the rail to the end of the
     window) and Q's 50 % comes no later than 1.1 x d_ref after D's 50 %, d_ref = the
     same edge's D->Q delay with D long before the GATE edge; setup = smallest passing s.
   hold_falling: D's edge h after GATE's falling edge (h may be < 0); passes when Q never
     leaves the old value by more than 10 % of VDD; hold = smallest passing h.
   min_pulse_width: D opposite to Q long before; a GATE high pulse of width w (50 %-50 %)
     passes when Q ends and stays at the new value (within 10 % of the rail);
     mpw = smallest passing w, the max over D=1 and D=0.
   rising_edge: GATE rising 50 % -> Q 50 %, D set long before (D=1 cell_rise, D=0 cell_fall).
   Well taps: physical only (no pins): area, leakage 0, dont_touch, dont_use. */
library (blat_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (blat_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : blat_slow_1p08V_125C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (power_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (passive_power_template_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  lu_table_template (mpw_constraint_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
  }
  cell (blat_dlhq_1) {
    area : 16.3296;
    cell_footprint : "blat_dlhq";
    cell_leakage_power : 509.126;
    leakage_power () {
      value : 609.751;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 362.361;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 610.601;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 753.35;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 358.916;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 359.778;
      when : "D&GATE&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.247108, 0.380193, 0.579543, 1.13436, 1.7122", \
            "0.282004, 0.415118, 0.614494, 1.16913, 1.74687", \
            "0.391806, 0.524723, 0.724131, 1.27907, 1.85696", \
            "0.814596, 0.951482, 1.1505, 1.70518, 2.28314", \
            "1.30321, 1.44497, 1.64336, 2.19788, 2.77584" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.058159, 0.183345, 0.463554, 1.25757, 2.08486", \
            "0.0581589, 0.183348, 0.46357, 1.2576, 2.08488", \
            "0.0581454, 0.18341, 0.463564, 1.25762, 2.0849", \
            "0.0689638, 0.185016, 0.463754, 1.25762, 2.08488", \
            "0.0797464, 0.186961, 0.4641, 1.25788, 2.08501" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.207547, 0.339232, 0.526686, 1.03955, 1.57296", \
            "0.252928, 0.38246, 0.570033, 1.08282, 1.61627", \
            "0.394194, 0.523542, 0.711297, 1.22446, 1.75814", \
            "0.920038, 1.05445, 1.24251, 1.75619, 2.29029", \
            "1.53508, 1.67507, 1.86395, 2.37808, 2.91216" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0487702, 0.173022, 0.4142, 1.10284, 1.82179", \
            "0.0487744, 0.17304, 0.414213, 1.10285, 1.82179", \
            "0.0488143, 0.173107, 0.41421, 1.10288, 1.8218", \
            "0.0579049, 0.17651, 0.414929, 1.10291, 1.82181", \
            "0.0665735, 0.180958, 0.417588, 1.10391, 1.82201" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.226696, 0.359755, 0.559067, 1.11387, 1.6917", \
            "0.264099, 0.397137, 0.596448, 1.15107, 1.7289", \
            "0.401159, 0.53403, 0.733248, 1.28809, 1.86594", \
            "0.971826, 1.10849, 1.3071, 1.86176, 2.43974", \
            "1.66809, 1.81086, 2.00864, 2.56293, 3.14084" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0581623, 0.183349, 0.463556, 1.25757, 2.08486", \
            "0.0581594, 0.183368, 0.463562, 1.25759, 2.08485", \
            "0.0581953, 0.183462, 0.463576, 1.25761, 2.08488", \
            "0.0686677, 0.185159, 0.463631, 1.25763, 2.08488", \
            "0.0820835, 0.187816, 0.463954, 1.25769, 2.08488" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.195624, 0.324968, 0.512625, 1.02618, 1.56033", \
            "0.238705, 0.368054, 0.555736, 1.06906, 1.60319", \
            "0.377356, 0.506576, 0.694373, 1.20822, 1.7425", \
            "0.857804, 0.986922, 1.17454, 1.6885, 2.22277", \
            "1.4205, 1.5499, 1.7375, 2.25092, 2.78523" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0488288, 0.17307, 0.414203, 1.10284, 1.82179", \
            "0.0488353, 0.173086, 0.414212, 1.10287, 1.8218", \
            "0.0488861, 0.17315, 0.414222, 1.10286, 1.82182", \
            "0.0495621, 0.173035, 0.413992, 1.10289, 1.82182", \
            "0.0501869, 0.173404, 0.413796, 1.10244, 1.8216" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0100321, 0.0105506, 0.0106487, 0.0106642, 0.01063", \
            "0.0113961, 0.0116825, 0.0117849, 0.0117926, 0.0117676", \
            "0.0155379, 0.015708, 0.0158147, 0.0158527, 0.0158195", \
            "0.0318358, 0.0318718, 0.0319666, 0.0320363, 0.0320338", \
            "0.0527018, 0.0526501, 0.0527193, 0.0527899, 0.0528075" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00705906, 0.00732754, 0.00742116, 0.00742268, 0.00738302", \
            "0.00724177, 0.00753963, 0.00764665, 0.00766954, 0.00764328", \
            "0.0087179, 0.00901722, 0.00913904, 0.0091912, 0.00919069", \
            "0.0148327, 0.0150711, 0.0152, 0.0153176, 0.0153736", \
            "0.0236948, 0.0239589, 0.0241114, 0.0242387, 0.0243062" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00923309, 0.00956485, 0.00966012, 0.00967086, 0.00963587", \
            "0.00955801, 0.0097847, 0.0098805, 0.00989151, 0.00985674", \
            "0.0114871, 0.011639, 0.0117303, 0.011767, 0.0117398", \
            "0.0203659, 0.0203639, 0.0204326, 0.0204706, 0.020466", \
            "0.030991, 0.0308546, 0.0308916, 0.0309394, 0.030944" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00611457, 0.00648877, 0.00659321, 0.00664774, 0.00665689", \
            "0.00658224, 0.00692034, 0.00702698, 0.00706856, 0.00709446", \
            "0.00834044, 0.00861254, 0.00872361, 0.00878895, 0.00880843", \
            "0.0144372, 0.0146415, 0.0147526, 0.0148386, 0.0148687", \
            "0.0217114, 0.021891, 0.0219957, 0.0220836, 0.0221186" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0181576;
      rise_capacitance : 0.0273815;
      rise_capacitance_range (0.00227121, 0.068115);
      fall_capacitance : 0.00893376;
      fall_capacitance_range (0.00227251, 0.0115024);
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1875, -0.366211, -0.930664", \
            "-0.332031, -0.510742, -1.07373", \
            "-0.743164, -0.918945, -1.51074" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0957031, -0.268555, -0.709961", \
            "-0.28125, -0.455078, -0.915039", \
            "-0.787109, -0.978516, -1.55713" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.232422, 0.420898, 1.11426", \
            "0.37207, 0.554688, 1.23047", \
            "0.783203, 0.952148, 1.59229" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.116211, 0.313477, 0.987305", \
            "0.295898, 0.484375, 1.13477", \
            "0.797852, 0.992188, 1.64258" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00101603, 0.000938542, 0.000951251, 0.00124222, 0.00172156");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000813365, 0.000739703, 0.0007575, 0.00103089, 0.00148657");
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000819981, 0.000743053, 0.000755624, 0.00104655, 0.00152598");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00100864, 0.000935589, 0.00095328, 0.00122647, 0.001682");
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00127436;
      rise_capacitance : 0.00128017;
      rise_capacitance_range (0.00124177, 0.00128469);
      fall_capacitance : 0.00126856;
      fall_capacitance_range (0.00125381, 0.00127233);
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_3) {
          index_1 ("0.0186, 0.3294, 1.263");
          values ("0.186641, 0.534297, 1.54797");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000115831, 0.000125713, 0.000126106, 0.00012614, 0.000126178");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.000135804, -0.000127093, -0.00012613, -0.000126039, -0.000126052");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000377535, 0.000378056, 0.000378098, 0.000378104, 0.0003781");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.000378245, -0.000378223, -0.000378261, -0.000378239, -0.000378244");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (blat_inv_1) {
    area : 5.4432;
    cell_footprint : "blat_inv";
    cell_leakage_power : 264.852;
    leakage_power () {
      value : 104.99;
      when : "!A";
    }
    leakage_power () {
      value : 424.714;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0297862, 0.139705, 0.339201, 0.89395, 1.47174", \
            "0.0596721, 0.174713, 0.374697, 0.929304, 1.50707", \
            "0.101764, 0.28099, 0.481131, 1.03632, 1.61429", \
            "0.161868, 0.564727, 0.893753, 1.46599, 2.0438", \
            "0.190488, 0.775987, 1.28049, 2.03868, 2.61765" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0200585, 0.174482, 0.4599, 1.2541, 2.0814", \
            "0.0346099, 0.174477, 0.459898, 1.25416, 2.08143", \
            "0.0786233, 0.196233, 0.459918, 1.25415, 2.08145", \
            "0.187687, 0.417875, 0.60942, 1.26862, 2.08142", \
            "0.295312, 0.648897, 0.924094, 1.4539, 2.14487" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0291704, 0.130845, 0.315182, 0.827818, 1.36175", \
            "0.0599957, 0.166815, 0.351626, 0.864093, 1.398", \
            "0.108617, 0.276276, 0.460972, 0.973935, 1.50798", \
            "0.198181, 0.577808, 0.885979, 1.41567, 1.94909", \
            "0.266068, 0.822777, 1.29582, 2.00629, 2.53993" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0172028, 0.151419, 0.399485, 1.08975, 1.8088", \
            "0.0305189, 0.151419, 0.399497, 1.08982, 1.80885", \
            "0.0729257, 0.172881, 0.3995, 1.0898, 1.80884", \
            "0.181478, 0.386946, 0.547899, 1.10579, 1.80885", \
            "0.289065, 0.612116, 0.851452, 1.28965, 1.87542" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00149989, 0.00175476, 0.00176951, 0.0017369, 0.00168978", \
            "0.00133103, 0.00163125, 0.00171532, 0.00169944, 0.00165285", \
            "0.00145249, 0.001503, 0.00161752, 0.00167211, 0.0016541", \
            "0.00252968, 0.00187353, 0.00170971, 0.00166988, 0.0016559", \
            "0.00425261, 0.0028687, 0.00230738, 0.00193378, 0.00182292" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00143678, 0.00170116, 0.00172132, 0.00172958, 0.00173045", \
            "0.00121883, 0.00157626, 0.00166804, 0.00168619, 0.00168649", \
            "0.00133291, 0.00142849, 0.00156631, 0.00165562, 0.00168147", \
            "0.00244705, 0.00180538, 0.00165163, 0.00164381, 0.00166516", \
            "0.0042014, 0.00287069, 0.00229174, 0.00191962, 0.00183032" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00365211;
      rise_capacitance : 0.00365314;
      rise_capacitance_range (0.00364822, 0.00365504);
      fall_capacitance : 0.00365108;
      fall_capacitance_range (0.00363025, 0.00365498);
    }
  }
  cell (blat_tap_1) {
    area : 3.6288;
    cell_footprint : "blat_tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (blat_tgmux2_1) {
    area : 29.0304;
    cell_footprint : "blat_tgmux2";
    cell_leakage_power : 742.696;
    leakage_power () {
      value : 822.106;
      when : "!A&!B&!S";
    }
    leakage_power () {
      value : 868.923;
      when : "!A&!B&S";
    }
    leakage_power () {
      value : 646.341;
      when : "!A&B&!S";
    }
    leakage_power () {
      value : 951.91;
      when : "!A&B&S";
    }
    leakage_power () {
      value : 905.093;
      when : "A&!B&!S";
    }
    leakage_power () {
      value : 693.158;
      when : "A&!B&S";
    }
    leakage_power () {
      value : 503.61;
      when : "A&B&!S";
    }
    leakage_power () {
      value : 550.427;
      when : "A&B&S";
    }
    pin (X) {
      direction : "output";
      function : "(A&S)|(B&!S)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.154836, 0.289634, 0.526652, 1.1849, 1.87043", \
            "0.185534, 0.320252, 0.557339, 1.21536, 1.90088", \
            "0.295084, 0.429824, 0.667124, 1.3254, 2.011", \
            "0.55561, 0.7099, 0.945994, 1.60344, 2.28871", \
            "0.738317, 0.928285, 1.16264, 1.81868, 2.50324" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0332978, 0.210248, 0.548274, 1.48963, 2.47026", \
            "0.033365, 0.210247, 0.54828, 1.48957, 2.47019", \
            "0.0362919, 0.210335, 0.548282, 1.48967, 2.47029", \
            "0.0746134, 0.219703, 0.551053, 1.49016, 2.47029", \
            "0.116167, 0.243662, 0.557106, 1.49308, 2.47202" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.174512, 0.304346, 0.514887, 1.09644, 1.70153", \
            "0.206262, 0.336061, 0.546854, 1.12825, 1.73341", \
            "0.317165, 0.44695, 0.65831, 1.24134, 1.84712", \
            "0.613893, 0.763639, 0.975585, 1.55891, 2.16597", \
            "0.845369, 1.02365, 1.23616, 1.81926, 2.42651" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0398653, 0.185296, 0.466486, 1.25397, 2.0745", \
            "0.0398707, 0.185297, 0.466494, 1.254, 2.07452", \
            "0.0408454, 0.185387, 0.466497, 1.254, 2.07454", \
            "0.0770142, 0.200265, 0.471647, 1.25483, 2.07454", \
            "0.115404, 0.226367, 0.481833, 1.26024, 2.07787" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.151003, 0.285722, 0.522752, 1.18102, 1.86657", \
            "0.182983, 0.317639, 0.554732, 1.21277, 1.8983", \
            "0.293317, 0.428058, 0.665348, 1.32363, 2.00925", \
            "0.553961, 0.708258, 0.944173, 1.60152, 2.28679", \
            "0.736735, 0.926803, 1.16101, 1.81677, 2.50122" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0332947, 0.210249, 0.548277, 1.48963, 2.47026", \
            "0.0333688, 0.210249, 0.548286, 1.48966, 2.47028", \
            "0.0364982, 0.210339, 0.548291, 1.48966, 2.47028", \
            "0.0748505, 0.219633, 0.550857, 1.49009, 2.47028", \
            "0.116409, 0.243651, 0.556885, 1.49276, 2.47179" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.177073, 0.30689, 0.517455, 1.09903, 1.70414", \
            "0.208121, 0.337892, 0.548714, 1.13018, 1.73537", \
            "0.31773, 0.447501, 0.658859, 1.2419, 1.84768", \
            "0.614013, 0.763477, 0.975103, 1.5583, 2.16537", \
            "0.84522, 1.02329, 1.23557, 1.81818, 2.42524" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.039912, 0.185307, 0.466488, 1.25397, 2.07451", \
            "0.0399102, 0.185306, 0.466501, 1.25399, 2.07454", \
            "0.0408438, 0.185389, 0.466494, 1.25401, 2.07454", \
            "0.0768173, 0.1999, 0.471158, 1.25471, 2.07454", \
            "0.115235, 0.226079, 0.481347, 1.25955, 2.0774" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        /* worst (max) per point of the conditional arcs below */
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.584428, 0.719123, 0.956227, 1.61438, 2.29982", \
            "0.618517, 0.753227, 0.990455, 1.64954, 2.33515", \
            "0.723979, 0.858699, 1.09596, 1.75544, 2.44118", \
            "1.07014, 1.20485, 1.44209, 2.10103, 2.78657", \
            "1.39366, 1.52836, 1.76568, 2.42466, 3.11021" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0333158, 0.210245, 0.548276, 1.48963, 2.47026", \
            "0.0333153, 0.210248, 0.548285, 1.48968, 2.47028", \
            "0.0333129, 0.210252, 0.548288, 1.48955, 2.47021", \
            "0.033452, 0.210271, 0.5483, 1.48969, 2.4703", \
            "0.0339177, 0.210316, 0.54832, 1.48968, 2.4703" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.55805, 0.687936, 0.898627, 1.48043, 2.08725", \
            "0.592033, 0.721936, 0.932948, 1.51557, 2.12293", \
            "0.697266, 0.82717, 1.03847, 1.62236, 2.22849", \
            "1.04649, 1.17641, 1.38775, 1.97249, 2.58015", \
            "1.37438, 1.50435, 1.71572, 2.30041, 2.90865" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0401056, 0.185335, 0.46649, 1.25398, 2.07451", \
            "0.0401061, 0.185338, 0.466498, 1.25398, 2.07451", \
            "0.0401051, 0.185343, 0.466501, 1.25402, 2.07452", \
            "0.040219, 0.185369, 0.466516, 1.25404, 2.07453", \
            "0.0405823, 0.185431, 0.466545, 1.25404, 2.07453" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A == 1'b1 && B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.464136, 0.598839, 0.835879, 1.49416, 2.1797", \
            "0.498099, 0.632833, 0.870022, 1.52919, 2.2148", \
            "0.589292, 0.724038, 0.961239, 1.62027, 2.30589", \
            "0.880037, 1.01479, 1.25202, 1.9111, 2.59664", \
            "1.13851, 1.27329, 1.51055, 2.16934, 2.8549" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.033256, 0.210242, 0.548275, 1.48963, 2.47026", \
            "0.0332538, 0.210242, 0.548277, 1.48968, 2.47019", \
            "0.033253, 0.210245, 0.548288, 1.48955, 2.47019", \
            "0.033452, 0.210271, 0.5483, 1.48969, 2.4703", \
            "0.0339177, 0.210316, 0.548292, 1.48966, 2.47029" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.55805, 0.687936, 0.898627, 1.48043, 2.08562", \
            "0.592033, 0.721936, 0.932948, 1.51557, 2.12093", \
            "0.697266, 0.82717, 1.03847, 1.62236, 2.22849", \
            "1.04649, 1.17641, 1.38775, 1.97249, 2.58015", \
            "1.37438, 1.50435, 1.71572, 2.30041, 2.90865" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0401056, 0.185335, 0.46649, 1.25398, 2.07451", \
            "0.0401061, 0.185338, 0.466492, 1.25398, 2.07445", \
            "0.0401051, 0.185343, 0.466491, 1.25402, 2.07452", \
            "0.040219, 0.185369, 0.466509, 1.25404, 2.07453", \
            "0.0405823, 0.185431, 0.466545, 1.254, 2.07453" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A == 1'b0 && B == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&B";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.584428, 0.719123, 0.956227, 1.61438, 2.29982", \
            "0.618517, 0.753227, 0.990455, 1.64954, 2.33515", \
            "0.723979, 0.858699, 1.09596, 1.75544, 2.44118", \
            "1.07014, 1.20485, 1.44209, 2.10103, 2.78657", \
            "1.39366, 1.52836, 1.76568, 2.42466, 3.11021" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0333158, 0.210245, 0.548276, 1.48963, 2.47026", \
            "0.0333153, 0.210248, 0.548285, 1.48951, 2.47028", \
            "0.0333129, 0.210252, 0.548288, 1.48955, 2.47021", \
            "0.0333725, 0.210263, 0.548299, 1.48966, 2.47028", \
            "0.0335043, 0.210297, 0.54832, 1.48968, 2.4703" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.553584, 0.683355, 0.894558, 1.47894, 2.08725", \
            "0.588042, 0.717848, 0.929205, 1.51448, 2.12293", \
            "0.67882, 0.808639, 1.02002, 1.6053, 2.21372", \
            "0.965948, 1.09578, 1.30719, 1.89248, 2.50078", \
            "1.22169, 1.35154, 1.56297, 2.14798, 2.75628" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0399072, 0.185299, 0.466486, 1.25398, 2.07451", \
            "0.0399082, 0.185302, 0.466498, 1.25386, 2.07451", \
            "0.0399089, 0.185308, 0.466501, 1.25388, 2.07443", \
            "0.0399283, 0.185325, 0.466516, 1.25404, 2.07453", \
            "0.040089, 0.185316, 0.466531, 1.25404, 2.07453" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00377743, 0.00406025, 0.00404559, 0.00386808, 0.00366738", \
            "0.00369961, 0.00397456, 0.0039739, 0.00379281, 0.00358282", \
            "0.00366276, 0.00389744, 0.0039395, 0.00378679, 0.00361526", \
            "0.00400078, 0.00408311, 0.00417051, 0.0041648, 0.00403798", \
            "0.00464337, 0.00454533, 0.00461027, 0.00467163, 0.00462291" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00337718, 0.00371122, 0.0037359, 0.00358938, 0.00339286", \
            "0.00331265, 0.00363675, 0.00369037, 0.00358604, 0.00339891", \
            "0.00327494, 0.00356271, 0.00366916, 0.00369595, 0.00359272", \
            "0.00354674, 0.00366124, 0.0037741, 0.00392041, 0.00399554", \
            "0.00411129, 0.00402667, 0.00411726, 0.0042305, 0.00432984" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00385854, 0.00413192, 0.00411938, 0.0039459, 0.00374693", \
            "0.00378474, 0.00405232, 0.00405356, 0.00387438, 0.00366946", \
            "0.00374891, 0.00397978, 0.00402202, 0.0038704, 0.00369965", \
            "0.00408603, 0.00416657, 0.00425374, 0.00424823, 0.0041221", \
            "0.00472822, 0.00462871, 0.00469334, 0.00475453, 0.00470632" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00330566, 0.003636, 0.00366366, 0.0035205, 0.00332506", \
            "0.00324131, 0.00356169, 0.00361733, 0.00351945, 0.0033343", \
            "0.00320112, 0.00348697, 0.00359295, 0.00362093, 0.00351793", \
            "0.00346728, 0.00358219, 0.00369477, 0.00384081, 0.00391597", \
            "0.00402984, 0.00394594, 0.0040364, 0.00414929, 0.0042486" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A&!B";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0126682, 0.0129579, 0.0127263, 0.0125928, 0.0124031", \
            "0.0125192, 0.0128094, 0.0126134, 0.0124581, 0.0122473", \
            "0.0124, 0.0125943, 0.0125823, 0.0124051, 0.0122351", \
            "0.0125335, 0.0128175, 0.0128535, 0.0127546, 0.0125802", \
            "0.0129416, 0.0132189, 0.0132704, 0.0132363, 0.013131" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0112457, 0.0115559, 0.0117815, 0.0116487, 0.0114587", \
            "0.0111036, 0.0114135, 0.0116383, 0.0115547, 0.0113847", \
            "0.0109568, 0.0113001, 0.0114461, 0.011512, 0.011412", \
            "0.0110868, 0.0113965, 0.0114613, 0.0115929, 0.0116696", \
            "0.011454, 0.0117607, 0.0118207, 0.0118831, 0.0119853" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A&B";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0116922, 0.0119673, 0.0120124, 0.0115246, 0.0113351", \
            "0.0115475, 0.0118223, 0.0118666, 0.0113936, 0.0111862", \
            "0.0114042, 0.0116788, 0.0114717, 0.0113213, 0.0111547", \
            "0.0115502, 0.0118221, 0.0118269, 0.0116491, 0.0114888", \
            "0.0119358, 0.0122115, 0.0122577, 0.0122136, 0.0120856" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0121895, 0.0125078, 0.0125647, 0.0125524, 0.0125548", \
            "0.0120316, 0.0123503, 0.0124074, 0.0123877, 0.0123924", \
            "0.011916, 0.0122346, 0.0122667, 0.0122781, 0.0122951", \
            "0.0120715, 0.0123871, 0.012443, 0.0124645, 0.0124666", \
            "0.0125045, 0.0128168, 0.01287, 0.0128921, 0.0128963" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0037992;
      rise_capacitance : 0.0038;
      rise_capacitance_range (0.000838724, 0.00380297);
      fall_capacitance : 0.00379839;
      fall_capacitance_range (0.000836688, 0.00380283);
      internal_power () {
        when : "!B&!S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-3.64309e-05, -3.63273e-05, -3.63017e-05, -3.629e-05, -3.61858e-05");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("3.6156e-05, 3.62976e-05, 3.63055e-05, 3.62854e-05, 3.63554e-05");
        }
      }
      internal_power () {
        when : "B&!S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("8.75459e-05, 8.76526e-05, 8.76815e-05, 8.76913e-05, 8.77956e-05");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-8.78384e-05, -8.76829e-05, -8.76766e-05, -8.76971e-05, -8.76194e-05");
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00374753;
      rise_capacitance : 0.0037484;
      rise_capacitance_range (0.000836927, 0.00375129);
      fall_capacitance : 0.00374666;
      fall_capacitance_range (0.000834919, 0.00375124);
      internal_power () {
        when : "!A&S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-2.53679e-05, -2.52779e-05, -2.52209e-05, -2.51446e-05, -2.51324e-05");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("2.50795e-05, 2.52421e-05, 2.531e-05, 2.53405e-05, 2.53243e-05");
        }
      }
      internal_power () {
        when : "A&S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-2.5367e-05, -2.52777e-05, -2.51343e-05, -2.51452e-05, -2.5134e-05");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("2.50637e-05, 2.52433e-05, 2.53913e-05, 2.53425e-05, 2.53244e-05");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00309815;
      rise_capacitance : 0.00311777;
      rise_capacitance_range (0.00310884, 0.00313009);
      fall_capacitance : 0.00307854;
      fall_capacitance_range (0.00300606, 0.00309745);
      internal_power () {
        when : "!A&!B";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00712728, 0.00764604, 0.00854605, 0.0087732, 0.0092017");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00606975, 0.00641724, 0.00718232, 0.00779833, 0.00818752");
        }
      }
      internal_power () {
        when : "A&B";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00706816, 0.00759848, 0.00854576, 0.00877027, 0.00920425");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00617297, 0.00648733, 0.007195, 0.00779037, 0.00817473");
        }
      }
    }
  }
}
