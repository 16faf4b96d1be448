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
library (blat_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (blat_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : blat_typ_1p20V_25C;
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
    cell_leakage_power : 115.747;
    leakage_power () {
      value : 113.583;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 88.5504;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 119.071;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 187.679;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 90.0475;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 95.5504;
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
            "0.149521, 0.23296, 0.360483, 0.714993, 1.08415", \
            "0.182913, 0.266374, 0.393972, 0.748822, 1.11821", \
            "0.287875, 0.371012, 0.49852, 0.853143, 1.22229", \
            "0.642295, 0.729473, 0.856353, 1.21061, 1.57985", \
            "1.04897, 1.13839, 1.2647, 1.61867, 1.98797" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.035355, 0.117733, 0.299654, 0.813648, 1.34918", \
            "0.035355, 0.11774, 0.299673, 0.813723, 1.34919", \
            "0.036048, 0.117829, 0.299679, 0.813651, 1.34922", \
            "0.0463889, 0.119518, 0.299978, 0.813849, 1.34928", \
            "0.0526593, 0.120697, 0.300094, 0.813974, 1.34941" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.130261, 0.209964, 0.322368, 0.628489, 0.946796", \
            "0.174449, 0.254086, 0.366515, 0.672068, 0.990359", \
            "0.31082, 0.390399, 0.502968, 0.809288, 1.1276", \
            "0.77638, 0.861898, 0.975272, 1.28168, 1.59998", \
            "1.3305, 1.4189, 1.53236, 1.83885, 2.15765" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0301835, 0.105356, 0.249516, 0.662788, 1.09469", \
            "0.0301912, 0.10539, 0.249545, 0.662855, 1.09473", \
            "0.0305283, 0.105523, 0.249566, 0.662864, 1.09471", \
            "0.0396798, 0.109973, 0.251606, 0.663336, 1.09477", \
            "0.0442235, 0.112349, 0.252361, 0.664488, 1.09589" \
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
            "0.138213, 0.221637, 0.349133, 0.703633, 1.07279", \
            "0.177268, 0.260653, 0.388151, 0.742547, 1.11174", \
            "0.316533, 0.399761, 0.527132, 0.881768, 1.25098", \
            "0.839539, 0.927888, 1.05441, 1.40842, 1.77763", \
            "1.47544, 1.56675, 1.69237, 2.04602, 2.41514" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0353581, 0.117722, 0.299653, 0.813648, 1.34918", \
            "0.0353593, 0.117761, 0.299666, 0.813609, 1.34922", \
            "0.0357531, 0.117896, 0.299684, 0.813738, 1.34921", \
            "0.0491439, 0.120165, 0.299888, 0.813761, 1.34924", \
            "0.0578544, 0.121883, 0.300024, 0.813948, 1.34936" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.121362, 0.200917, 0.313345, 0.619491, 0.93781", \
            "0.164363, 0.243904, 0.35635, 0.662054, 0.980267", \
            "0.292766, 0.372272, 0.484872, 0.791368, 1.10977", \
            "0.706506, 0.786029, 0.898465, 1.20458, 1.52298", \
            "1.2023, 1.28193, 1.3944, 1.70041, 2.01859" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0302215, 0.105406, 0.24952, 0.66279, 1.09469", \
            "0.0302354, 0.105426, 0.249531, 0.662813, 1.09474", \
            "0.0303874, 0.105511, 0.249547, 0.662875, 1.09473", \
            "0.0310112, 0.105581, 0.249266, 0.662604, 1.09463", \
            "0.0315853, 0.105842, 0.249516, 0.66229, 1.09427" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013366, 0.0135832, 0.0137338, 0.0138196, 0.013841", \
            "0.0158792, 0.0160909, 0.0162501, 0.0163442, 0.0164293", \
            "0.0244012, 0.0245145, 0.0246662, 0.0247747, 0.0248287", \
            "0.0569176, 0.0567779, 0.0568581, 0.0569679, 0.0570263", \
            "0.0983147, 0.098024, 0.0980519, 0.0981646, 0.0982225" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00879611, 0.0092153, 0.00934725, 0.00940647, 0.0094205", \
            "0.00962425, 0.0100144, 0.0101522, 0.010139, 0.0101642", \
            "0.0129181, 0.0132296, 0.0133904, 0.0135387, 0.0135334", \
            "0.0269252, 0.0272398, 0.0274294, 0.0275526, 0.0276162", \
            "0.0470626, 0.0473874, 0.0475752, 0.0477361, 0.0478033" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0120375, 0.0122519, 0.0123998, 0.0124793, 0.0125006", \
            "0.0128447, 0.0130354, 0.013181, 0.0132619, 0.013329", \
            "0.0174837, 0.0175739, 0.0177025, 0.0178655, 0.0179412", \
            "0.035638, 0.0353568, 0.0353884, 0.0355064, 0.0355641", \
            "0.0571261, 0.0565803, 0.056537, 0.0566054, 0.0566512" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00793399, 0.00830685, 0.00844313, 0.00851447, 0.0085285", \
            "0.00901888, 0.00937645, 0.00951902, 0.0095366, 0.0095823", \
            "0.01253, 0.0128258, 0.0129779, 0.013071, 0.0131373", \
            "0.0244892, 0.0247125, 0.0248535, 0.0249571, 0.0250065", \
            "0.0390446, 0.0392366, 0.0393663, 0.0394776, 0.0395257" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0247469;
      rise_capacitance : 0.0404903;
      rise_capacitance_range (0.00232237, 0.105736);
      fall_capacitance : 0.00900344;
      fall_capacitance_range (0.00232374, 0.0116615);
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.116211, -0.300781, -0.820312", \
            "-0.253906, -0.435547, -0.960938", \
            "-0.597656, -0.783203, -1.38086" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0644531, -0.22168, -0.610352", \
            "-0.244141, -0.416016, -0.827148", \
            "-0.696289, -0.895508, -1.49609" \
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
            "0.142578, 0.344727, 1.05371", \
            "0.276367, 0.467773, 1.14453", \
            "0.62207, 0.800781, 1.46289" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0771484, 0.282227, 0.942383", \
            "0.253906, 0.445313, 1.09473", \
            "0.701172, 0.902344, 1.57959" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00118084, 0.00111458, 0.00125833, 0.00219985, 0.00361085");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000924642, 0.000877132, 0.0010284, 0.00194625, 0.00333297");
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000938806, 0.000873219, 0.00101679, 0.00195825, 0.00336931");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00116605, 0.00111905, 0.00127008, 0.00218783, 0.00357446");
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00131417;
      rise_capacitance : 0.00132027;
      rise_capacitance_range (0.00128197, 0.00132855);
      fall_capacitance : 0.00130808;
      fall_capacitance_range (0.00129241, 0.0013083);
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_3) {
          index_1 ("0.0186, 0.3294, 1.263");
          values ("0.118281, 0.460078, 1.3927");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000149142, 0.000156555, 0.000156676, 0.000156666, 0.00015667");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.000164423, -0.000156986, -0.000156624, -0.000156596, -0.000156603");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000487519, 0.000488182, 0.000488227, 0.000488236, 0.000488224");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.000488413, -0.000488378, -0.000488414, -0.00048838, -0.000488388");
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
    cell_leakage_power : 51.9707;
    leakage_power () {
      value : 34.2259;
      when : "!A";
    }
    leakage_power () {
      value : 69.7154;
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
            "0.0214244, 0.091929, 0.219447, 0.573883, 0.943016", \
            "0.0435053, 0.125313, 0.253194, 0.607527, 0.97664", \
            "0.068922, 0.219219, 0.354711, 0.709409, 1.07865", \
            "0.100721, 0.409722, 0.686736, 1.11872, 1.48791", \
            "0.11031, 0.540142, 0.947006, 1.59176, 2.0326" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0128326, 0.112791, 0.297547, 0.811659, 1.3472", \
            "0.0301067, 0.113087, 0.297563, 0.811747, 1.34725", \
            "0.0643254, 0.15662, 0.305119, 0.811744, 1.34725", \
            "0.150015, 0.34962, 0.516861, 0.886505, 1.36251", \
            "0.239364, 0.527797, 0.779424, 1.17304, 1.55029" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0205442, 0.0814257, 0.191314, 0.496818, 0.814993", \
            "0.0442756, 0.116502, 0.226725, 0.532054, 0.850185", \
            "0.0766762, 0.214053, 0.333238, 0.638779, 0.957019", \
            "0.136205, 0.426961, 0.680173, 1.06878, 1.38604", \
            "0.182222, 0.592805, 0.969935, 1.55697, 1.95521" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0102222, 0.0908554, 0.239889, 0.654576, 1.08656", \
            "0.0260139, 0.0913637, 0.239913, 0.654687, 1.08664", \
            "0.0592105, 0.135321, 0.24892, 0.654649, 1.08665", \
            "0.144603, 0.3184, 0.455581, 0.735836, 1.1073", \
            "0.234027, 0.492801, 0.704358, 1.02356, 1.3017" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0017469, 0.00215349, 0.00220299, 0.00222256, 0.00222691", \
            "0.00166973, 0.00194315, 0.00209317, 0.00214051, 0.00214729", \
            "0.00221327, 0.00193404, 0.00199128, 0.00209457, 0.00213802", \
            "0.00529282, 0.00359697, 0.00288617, 0.00243023, 0.00232371", \
            "0.00980603, 0.00680136, 0.00516436, 0.00372624, 0.00320548" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00163235, 0.00205883, 0.00210072, 0.00212034, 0.00212491", \
            "0.00147531, 0.0018471, 0.00200041, 0.00203245, 0.00203859", \
            "0.00197628, 0.00177614, 0.00188472, 0.00199968, 0.00204152", \
            "0.00501517, 0.00332353, 0.00266696, 0.00228941, 0.00221097", \
            "0.00951291, 0.00644379, 0.00483436, 0.00348903, 0.00302373" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00381875;
      rise_capacitance : 0.0038195;
      rise_capacitance_range (0.0038122, 0.00382217);
      fall_capacitance : 0.003818;
      fall_capacitance_range (0.00379683, 0.00382187);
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
    cell_leakage_power : 156.707;
    leakage_power () {
      value : 153.188;
      when : "!A&!B&!S";
    }
    leakage_power () {
      value : 160.305;
      when : "!A&!B&S";
    }
    leakage_power () {
      value : 153.037;
      when : "!A&B&!S";
    }
    leakage_power () {
      value : 181.83;
      when : "!A&B&S";
    }
    leakage_power () {
      value : 174.711;
      when : "A&!B&!S";
    }
    leakage_power () {
      value : 160.155;
      when : "A&!B&S";
    }
    leakage_power () {
      value : 131.655;
      when : "A&B&!S";
    }
    leakage_power () {
      value : 138.773;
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
            "0.0947108, 0.180999, 0.332555, 0.753346, 1.19157", \
            "0.127524, 0.21369, 0.365362, 0.786308, 1.22455", \
            "0.213976, 0.302614, 0.454109, 0.875175, 1.31345", \
            "0.362714, 0.475736, 0.625726, 1.04577, 1.48344", \
            "0.446889, 0.592007, 0.744173, 1.16227, 1.59961" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0209935, 0.135536, 0.35434, 0.963676, 1.59844", \
            "0.0211916, 0.135543, 0.354341, 0.963684, 1.59849", \
            "0.0296898, 0.136451, 0.35439, 0.963744, 1.59846", \
            "0.0638594, 0.150659, 0.358176, 0.965204, 1.59916", \
            "0.0947452, 0.180837, 0.367229, 0.967963, 1.60115" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.108585, 0.187384, 0.313097, 0.660491, 1.02207", \
            "0.141516, 0.220238, 0.345973, 0.693087, 1.05459", \
            "0.236473, 0.317935, 0.44371, 0.791293, 1.15293", \
            "0.432084, 0.534858, 0.661534, 1.0089, 1.36985", \
            "0.585081, 0.711275, 0.841595, 1.18726, 1.54828" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0246059, 0.111612, 0.279716, 0.75148, 1.24313", \
            "0.0246296, 0.111627, 0.279725, 0.751565, 1.24301", \
            "0.0311533, 0.113058, 0.279831, 0.751563, 1.24319", \
            "0.0622108, 0.131792, 0.287357, 0.754529, 1.2447", \
            "0.0901504, 0.158134, 0.298764, 0.758729, 1.24857" \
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
            "0.0925324, 0.178776, 0.330341, 0.751153, 1.18938", \
            "0.126119, 0.212256, 0.363937, 0.78491, 1.22312", \
            "0.212718, 0.301322, 0.452803, 0.873864, 1.31214", \
            "0.361531, 0.474641, 0.624531, 1.04441, 1.48206", \
            "0.445797, 0.590997, 0.743112, 1.16106, 1.59832" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0209885, 0.135537, 0.354334, 0.96368, 1.59844", \
            "0.0212108, 0.135542, 0.354347, 0.963698, 1.59847", \
            "0.0298478, 0.136437, 0.354406, 0.963749, 1.59845", \
            "0.0640283, 0.150683, 0.358011, 0.965048, 1.59907", \
            "0.0948411, 0.180909, 0.367132, 0.967756, 1.60093" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.109942, 0.188724, 0.314442, 0.661843, 1.02342", \
            "0.142374, 0.221092, 0.346829, 0.693908, 1.0554", \
            "0.236725, 0.31801, 0.443784, 0.79137, 1.15301", \
            "0.432013, 0.534655, 0.661183, 1.00823, 1.36914", \
            "0.584829, 0.710946, 0.841169, 1.18661, 1.54745" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0246334, 0.111623, 0.279715, 0.751492, 1.24312", \
            "0.024653, 0.11163, 0.279725, 0.751579, 1.24316", \
            "0.0310088, 0.112967, 0.279827, 0.751562, 1.24319", \
            "0.0621053, 0.131618, 0.287062, 0.754169, 1.24447", \
            "0.0900764, 0.158007, 0.298545, 0.758313, 1.24801" \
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
            "0.356802, 0.443025, 0.594643, 1.01548, 1.45372", \
            "0.389929, 0.476185, 0.628049, 1.05087, 1.48928", \
            "0.479596, 0.565865, 0.717722, 1.14024, 1.57865", \
            "0.750722, 0.837008, 0.988879, 1.41111, 1.84933", \
            "0.968578, 1.05487, 1.20676, 1.62854, 2.06674" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0209932, 0.135529, 0.354336, 0.963679, 1.59844", \
            "0.0209891, 0.135533, 0.354356, 0.963744, 1.59839", \
            "0.0209961, 0.13554, 0.354361, 0.963722, 1.59838", \
            "0.0212495, 0.135571, 0.354384, 0.963724, 1.59848", \
            "0.022165, 0.135612, 0.354401, 0.963703, 1.59843" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.342187, 0.420998, 0.546744, 0.894165, 1.25575", \
            "0.375107, 0.453949, 0.579866, 0.928583, 1.29023", \
            "0.46524, 0.544089, 0.669994, 1.01836, 1.38014", \
            "0.739589, 0.818471, 0.944369, 1.29236, 1.65397", \
            "0.960242, 1.03923, 1.16517, 1.51314, 1.87474" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0247636, 0.111651, 0.279722, 0.751494, 1.24313", \
            "0.0247633, 0.111647, 0.279743, 0.751543, 1.24315", \
            "0.0247655, 0.111652, 0.279749, 0.751499, 1.24313", \
            "0.0249845, 0.111725, 0.279773, 0.751603, 1.24319", \
            "0.0255192, 0.111837, 0.279826, 0.751562, 1.24317" \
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
            "0.281919, 0.368162, 0.519731, 0.940545, 1.37877", \
            "0.313705, 0.399973, 0.55171, 0.973054, 1.41168", \
            "0.387905, 0.474185, 0.625949, 1.04781, 1.48625", \
            "0.597554, 0.683868, 0.835669, 1.25747, 1.69572", \
            "0.749347, 0.835685, 0.987537, 1.40892, 1.84715" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0209431, 0.135529, 0.354336, 0.963679, 1.59844", \
            "0.0209473, 0.13553, 0.354356, 0.96367, 1.59838", \
            "0.0209419, 0.135536, 0.354361, 0.963714, 1.59838", \
            "0.0212495, 0.135571, 0.354362, 0.963724, 1.59848", \
            "0.022165, 0.135577, 0.354401, 0.9637, 1.59843" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.342187, 0.420998, 0.546744, 0.894165, 1.25575", \
            "0.375107, 0.453949, 0.579866, 0.928583, 1.29023", \
            "0.46524, 0.544089, 0.669994, 1.01836, 1.38014", \
            "0.739589, 0.818471, 0.944369, 1.29236, 1.65397", \
            "0.960242, 1.03923, 1.16517, 1.51314, 1.87474" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0247636, 0.111651, 0.279717, 0.751494, 1.24313", \
            "0.0247633, 0.111647, 0.279743, 0.751412, 1.24303", \
            "0.0247655, 0.111652, 0.279748, 0.751499, 1.24301", \
            "0.0249845, 0.111725, 0.279773, 0.751528, 1.24319", \
            "0.0255192, 0.111837, 0.279826, 0.751562, 1.24317" \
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
            "0.356802, 0.443025, 0.594643, 1.01548, 1.45372", \
            "0.389929, 0.476185, 0.628049, 1.05087, 1.48928", \
            "0.479596, 0.565865, 0.717722, 1.14024, 1.57865", \
            "0.750722, 0.837008, 0.988879, 1.41111, 1.84933", \
            "0.968578, 1.05487, 1.20676, 1.62854, 2.06674" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0209932, 0.135529, 0.354334, 0.963679, 1.59844", \
            "0.0209891, 0.135533, 0.354354, 0.963744, 1.59839", \
            "0.0209961, 0.13554, 0.354334, 0.963722, 1.59832", \
            "0.021116, 0.135562, 0.354384, 0.963716, 1.59846", \
            "0.0213862, 0.135612, 0.354393, 0.963703, 1.59843" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.336634, 0.415382, 0.541128, 0.888569, 1.25019", \
            "0.368743, 0.447521, 0.573461, 0.921796, 1.28354", \
            "0.441811, 0.520603, 0.64656, 0.995291, 1.35704", \
            "0.648488, 0.727312, 0.853317, 1.20206, 1.56368", \
            "0.798979, 0.877835, 1.00383, 1.35219, 1.71379" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0246367, 0.111622, 0.279722, 0.751494, 1.24313", \
            "0.0246366, 0.111625, 0.279742, 0.751543, 1.24315", \
            "0.0246361, 0.111631, 0.279749, 0.751362, 1.24313", \
            "0.0247278, 0.111667, 0.279769, 0.751603, 1.24316", \
            "0.0248925, 0.111715, 0.279754, 0.751548, 1.24313" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00471618, 0.00510332, 0.00516317, 0.00517554, 0.00517262", \
            "0.00462028, 0.00497009, 0.00505202, 0.00512396, 0.00509913", \
            "0.00473447, 0.00496513, 0.00508999, 0.00515616, 0.00520193", \
            "0.00595976, 0.00580886, 0.00589715, 0.00600576, 0.00604657", \
            "0.00781887, 0.00724506, 0.00725596, 0.00734212, 0.00738726" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00420273, 0.00462438, 0.0046877, 0.00470597, 0.0047053", \
            "0.00412066, 0.00452136, 0.00459334, 0.00466334, 0.00467063", \
            "0.0041901, 0.00449154, 0.00461741, 0.00468455, 0.00464218", \
            "0.00525419, 0.0051527, 0.00527723, 0.00539063, 0.0054295", \
            "0.00697254, 0.006436, 0.00649917, 0.00660854, 0.00665384" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00481482, 0.00519205, 0.00525374, 0.00526998, 0.00526831", \
            "0.00472362, 0.00506662, 0.0051509, 0.00521743, 0.0051935", \
            "0.00483901, 0.00506591, 0.00519056, 0.00525486, 0.00530614", \
            "0.00606373, 0.0059107, 0.00599864, 0.00610669, 0.00614751", \
            "0.00792203, 0.00734678, 0.0073575, 0.00744371, 0.00748822" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00412115, 0.00453612, 0.004602, 0.00462241, 0.00462264", \
            "0.00403276, 0.00442972, 0.00450289, 0.00457455, 0.0045824", \
            "0.0040959, 0.00439734, 0.00452265, 0.00458994, 0.00454695", \
            "0.00515358, 0.00505333, 0.00517773, 0.00529104, 0.00532994", \
            "0.00687042, 0.00633503, 0.00639821, 0.00650761, 0.0065529" \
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
            "0.0158991, 0.0162703, 0.0163351, 0.0163574, 0.0163602", \
            "0.0156467, 0.0160187, 0.0160797, 0.0161303, 0.0162117", \
            "0.0156328, 0.016012, 0.0160755, 0.0161601, 0.0162362", \
            "0.0163219, 0.016691, 0.0167705, 0.0167223, 0.0167277", \
            "0.017666, 0.0180253, 0.0180998, 0.0181466, 0.0181518" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014067, 0.0144773, 0.0145468, 0.0145693, 0.0145695", \
            "0.013844, 0.0142545, 0.014323, 0.0143468, 0.0144251", \
            "0.0137995, 0.0142111, 0.0142831, 0.0143711, 0.0143797", \
            "0.0144918, 0.0148931, 0.0149727, 0.0150652, 0.0150262", \
            "0.015798, 0.0161894, 0.0162733, 0.0163372, 0.0163473" \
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
            "0.0146528, 0.0150167, 0.0150815, 0.0150976, 0.0150955", \
            "0.0144279, 0.0147953, 0.0148577, 0.0148413, 0.0149236", \
            "0.0143979, 0.0147646, 0.014828, 0.014883, 0.0148152", \
            "0.015113, 0.0154806, 0.0155468, 0.0155819, 0.0156062", \
            "0.0164296, 0.0167973, 0.0168767, 0.0169693, 0.0169728" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152692, 0.0156722, 0.0157453, 0.0157795, 0.0157898", \
            "0.0150075, 0.0154111, 0.0154825, 0.0155437, 0.0155641", \
            "0.0150034, 0.0154135, 0.0154868, 0.0155513, 0.0156006", \
            "0.0157398, 0.0161474, 0.0162238, 0.0161999, 0.016209", \
            "0.0171228, 0.0175263, 0.0176009, 0.0176815, 0.0176878" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00386588;
      rise_capacitance : 0.00386579;
      rise_capacitance_range (0.00081276, 0.00387209);
      fall_capacitance : 0.00386597;
      fall_capacitance_range (0.000810501, 0.00387301);
      internal_power () {
        when : "!B&!S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-4.56136e-05, -4.55158e-05, -4.54986e-05, -4.54989e-05, -4.54513e-05");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("4.53182e-05, 4.54814e-05, 4.54974e-05, 4.54912e-05, 4.55467e-05");
        }
      }
      internal_power () {
        when : "B&!S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00010744, 0.000107541, 0.000107559, 0.000107558, 0.000107599");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.000107752, -0.000107572, -0.00010756, -0.000107567, -0.000107526");
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00381431;
      rise_capacitance : 0.00381441;
      rise_capacitance_range (0.000810952, 0.00381886);
      fall_capacitance : 0.00381421;
      fall_capacitance_range (0.000808733, 0.00382112);
      internal_power () {
        when : "!A&S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-3.19775e-05, -3.18371e-05, -3.18057e-05, -3.17491e-05, -3.17536e-05");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("3.16843e-05, 3.18523e-05, 3.19299e-05, 3.19781e-05, 3.19774e-05");
        }
      }
      internal_power () {
        when : "A&S";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-3.19746e-05, -3.18536e-05, -3.18001e-05, -3.17495e-05, -3.17536e-05");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("3.16692e-05, 3.1951e-05, 3.19326e-05, 3.19808e-05, 3.19773e-05");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00322583;
      rise_capacitance : 0.00324643;
      rise_capacitance_range (0.00323251, 0.00326792);
      fall_capacitance : 0.00320524;
      fall_capacitance_range (0.00317096, 0.00323246);
      internal_power () {
        when : "!A&!B";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0111453, 0.0109036, 0.0109009, 0.0116242, 0.0129928");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00983676, 0.00967709, 0.00969042, 0.0104158, 0.0117421");
        }
      }
      internal_power () {
        when : "A&B";
        rise_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0111337, 0.0108787, 0.0108832, 0.0116216, 0.0130042");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00985258, 0.00968489, 0.00967709, 0.0103897, 0.0117051");
        }
      }
    }
  }
}
