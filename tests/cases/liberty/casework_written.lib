library (casework_written) {
  comment : "nipcharge characterisation under the header of casework_typ";
  /* Internal power tables hold energy per transition in 1V x 1pf, that is 1e-12 J. */
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (casework_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  operating_conditions (casework_cold) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : casework_typ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.5");
  }
  lu_table_template (nipcharge_delay_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (nipcharge_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (nipcharge_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (nipcharge_pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (nipcharge_passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (nipcharge_constraint_5x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (nipcharge_constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (casework_dfrbp) {
    area : 52.6176;
    cell_leakage_power : 571.73;
    leakage_power () {
      value : 633.11;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 488.17;
      when : "CLK&D&!RESET_B&!Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (nipcharge_delay_8x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1779482, 0.2697882009, 0.3337482015, 0.4395282025, 0.6166482042, 0.911848207, 1.403848212", \
            "0.1832912001, 0.2751312028, 0.3390912047, 0.4448712078, 0.6219912131, 0.9171912218, 1.409191236", \
            "0.1886342002, 0.2804742047, 0.3444342079, 0.4502142131, 0.6273342219, 0.9225342365, 1.414534261", \
            "0.1992380004, 0.2910780086, 0.3550380143, 0.4608180237, 0.6379380395, 0.9331380658, 1.42513811", \
            "0.2205278007, 0.3123678162, 0.376327827, 0.4821078448, 0.6592278747, 0.9544279245, 1.446428008", \
            "0.2631896013, 0.3550296315, 0.4189896525, 0.5247696872, 0.7018897453, 0.9970898422, 1.489090004", \
            "0.3484310027, 0.4402710621, 0.5042311034, 0.6100111719, 0.7871312864, 1.082331477, 1.574331796", \
            "0.5189138053, 0.6107539232, 0.6747140054, 0.7804941412, 0.9576143687, 1.252814748, 1.74481538" \
          );
        }
        rise_transition (nipcharge_delay_8x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0286706, 0.2208626, 0.3547106, 0.5760746, 0.9467306, 1.5644906, 2.5940906", \
            "0.0294896, 0.2216816, 0.3555296, 0.5768936, 0.9475496, 1.5653096, 2.5949096", \
            "0.0303086, 0.2225006, 0.3563486, 0.5777126, 0.9483686, 1.5661286, 2.5957286", \
            "0.031934, 0.224126, 0.357974, 0.579338, 0.949994, 1.567754, 2.597354", \
            "0.0351974, 0.2273894, 0.3612374, 0.5826014, 0.9532574, 1.5710174, 2.6006174", \
            "0.0417368, 0.2339288, 0.3677768, 0.5891408, 0.9597968, 1.5775568, 2.6071568", \
            "0.054803, 0.246995, 0.380843, 0.602207, 0.972863, 1.590623, 2.620223", \
            "0.0809354, 0.2731274, 0.4069754, 0.6283394, 0.9989954, 1.6167554, 2.6463554" \
          );
        }
        cell_fall (nipcharge_delay_8x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1647482, 0.2386682009, 0.2901482015, 0.3752882025, 0.5178482042, 0.755448207, 1.151448212", \
            "0.1700912001, 0.2440112028, 0.2954912047, 0.3806312078, 0.5231912131, 0.7607912218, 1.156791236", \
            "0.1754342002, 0.2493542047, 0.3008342079, 0.3859742131, 0.5285342219, 0.7661342365, 1.162134261", \
            "0.1860380004, 0.2599580086, 0.3114380143, 0.3965780237, 0.5391380395, 0.7767380658, 1.17273811", \
            "0.2073278007, 0.2812478162, 0.332727827, 0.4178678448, 0.5604278747, 0.7980279245, 1.194028008", \
            "0.2499896013, 0.3239096315, 0.3753896525, 0.4605296872, 0.6030897453, 0.8406898422, 1.236690004", \
            "0.3352310027, 0.4091510621, 0.4606311034, 0.5457711719, 0.6883312864, 0.9259314774, 1.321931796", \
            "0.5057138053, 0.5796339232, 0.6311140054, 0.7162541412, 0.8588143687, 1.096414748, 1.49241538" \
          );
        }
        fall_transition (nipcharge_delay_8x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260706, 0.2182626, 0.3521106, 0.5734746, 0.9441306, 1.5618906, 2.5914906", \
            "0.0268896, 0.2190816, 0.3529296, 0.5742936, 0.9449496, 1.5627096, 2.5923096", \
            "0.0277086, 0.2199006, 0.3537486, 0.5751126, 0.9457686, 1.5635286, 2.5931286", \
            "0.029334, 0.221526, 0.355374, 0.576738, 0.947394, 1.565154, 2.594754", \
            "0.0325974, 0.2247894, 0.3586374, 0.5800014, 0.9506574, 1.5684174, 2.5980174", \
            "0.0391368, 0.2313288, 0.3651768, 0.5865408, 0.9571968, 1.5749568, 2.6045568", \
            "0.052203, 0.244395, 0.378243, 0.599607, 0.970263, 1.588023, 2.617623", \
            "0.0783354, 0.2705274, 0.4043754, 0.6257394, 0.9963954, 1.6141554, 2.6437554" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1275482, 0.2014682009, 0.2529482015, 0.3380882025, 0.4806482042, 0.718248207, 1.114248212", \
            "0.1382342002, 0.2121542047, 0.2636342079, 0.3487742131, 0.4913342219, 0.7289342365, 1.124934261", \
            "0.1488380004, 0.2227580086, 0.2742380143, 0.3593780237, 0.5019380395, 0.7395380658, 1.13553811", \
            "0.1701278007, 0.2440478162, 0.295527827, 0.3806678448, 0.5232278747, 0.7608279245, 1.156828008", \
            "0.2127896013, 0.2867096315, 0.3381896525, 0.4233296872, 0.5658897453, 0.8034898422, 1.199490004", \
            "0.2980310027, 0.3719510621, 0.4234311034, 0.5085711719, 0.6511312864, 0.8887314774, 1.284731796", \
            "0.4685138053, 0.5424339232, 0.5939140054, 0.6790541412, 0.8216143687, 1.059214748, 1.45521538" \
          );
        }
        fall_transition (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242706, 0.2164626, 0.3503106, 0.5716746, 0.9423306, 1.5600906, 2.5896906", \
            "0.0259086, 0.2181006, 0.3519486, 0.5733126, 0.9439686, 1.5617286, 2.5913286", \
            "0.027534, 0.219726, 0.353574, 0.574938, 0.945594, 1.563354, 2.592954", \
            "0.0307974, 0.2229894, 0.3568374, 0.5782014, 0.9488574, 1.5666174, 2.5962174", \
            "0.0373368, 0.2295288, 0.3633768, 0.5847408, 0.9553968, 1.5731568, 2.6027568", \
            "0.050403, 0.242595, 0.376443, 0.597807, 0.968463, 1.586223, 2.615823", \
            "0.0765354, 0.2687274, 0.4025754, 0.6239394, 0.9945954, 1.6123554, 2.6419554" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (nipcharge_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0051620664, 0.00517206576, 0.0051790296, 0.00519054672, 0.0052098312, 0.005241972, 0.00529554", \
            "0.0052946664, 0.00530466576, 0.0053116296, 0.00532314672, 0.0053424312, 0.005374572, 0.00542814", \
            "0.0054262464, 0.00543624576, 0.0054432096, 0.00545472672, 0.0054740112, 0.005506152, 0.00555972", \
            "0.0056904264, 0.00570042576, 0.0057073896, 0.00571890672, 0.0057381912, 0.005770332, 0.0058239", \
            "0.0062198064, 0.00622980576, 0.0062367696, 0.00624828672, 0.0062675712, 0.006299712, 0.00635328", \
            "0.0072775464, 0.00728754576, 0.0072945096, 0.00730602672, 0.0073253112, 0.007357452, 0.00741102", \
            "0.0093930264, 0.00940302576, 0.0094099896, 0.00942150672, 0.0094407912, 0.009472932, 0.0095265" \
          );
        }
        fall_power (nipcharge_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0047420664, 0.00475206576, 0.0047590296, 0.00477054672, 0.0047898312, 0.004821972, 0.00487554", \
            "0.0048746664, 0.00488466576, 0.0048916296, 0.00490314672, 0.0049224312, 0.004954572, 0.00500814", \
            "0.0050062464, 0.00501624576, 0.0050232096, 0.00503472672, 0.0050540112, 0.005086152, 0.00513972", \
            "0.0052704264, 0.00528042576, 0.0052873896, 0.00529890672, 0.0053181912, 0.005350332, 0.0054039", \
            "0.0057998064, 0.00580980576, 0.0058167696, 0.00582828672, 0.0058475712, 0.005879712, 0.00593328", \
            "0.0068575464, 0.00686754576, 0.0068745096, 0.00688602672, 0.0069053112, 0.006937452, 0.00699102", \
            "0.0089730264, 0.00898302576, 0.0089899896, 0.00900150672, 0.0090207912, 0.009052932, 0.0091065" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00275;
      rise_capacitance : 0.002913;
      fall_capacitance : 0.002587;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (nipcharge_pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0844206, 0.11976156, 0.172773, 0.2611254" \
          );
        }
        fall_constraint (nipcharge_pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0917206, 0.12706156, 0.180073, 0.2684254" \
          );
        }
      }
      internal_power () {
        when : "D";
        rise_power (nipcharge_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00140162, 0.00153422, 0.0016658, 0.00192998, 0.00245936, 0.0035171, 0.00563258" \
          );
        }
        fall_power (nipcharge_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00124162, 0.00137422, 0.0015058, 0.00176998, 0.00229936, 0.0033571, 0.00547258" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.001557;
      rise_capacitance : 0.001443;
      fall_capacitance : 0.001671;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (nipcharge_constraint_5x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.120462, 0.09905832, 0.0669528, 0.0134436", \
            "0.17347344, 0.15206976, 0.11996424, 0.06645504", \
            "0.22648488, 0.2050812, 0.17297568, 0.11946648", \
            "0.3855192, 0.36411552, 0.33201, 0.2785008", \
            "0.6505764, 0.62917272, 0.5970672, 0.543558" \
          );
        }
        fall_constraint (nipcharge_constraint_5x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.127762, 0.10635832, 0.0742528, 0.0207436", \
            "0.18077344, 0.15936976, 0.12726424, 0.07375504", \
            "0.23378488, 0.2123812, 0.18027568, 0.12676648", \
            "0.3928192, 0.37141552, 0.33931, 0.2858008", \
            "0.6578764, 0.63647272, 0.6043672, 0.550858" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (nipcharge_constraint_5x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.03376, -0.05516368, -0.0872692, -0.1407784", \
            "-0.04794616, -0.06934984, -0.10145536, -0.15496456", \
            "-0.06213232, -0.083536, -0.11564152, -0.16915072", \
            "-0.1046908, -0.12609448, -0.1582, -0.2117092", \
            "-0.1756216, -0.19702528, -0.2291308, -0.28264" \
          );
        }
        fall_constraint (nipcharge_constraint_5x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02646, -0.04786368, -0.0799692, -0.1334784", \
            "-0.04064616, -0.06204984, -0.09415536, -0.14766456", \
            "-0.05483232, -0.076236, -0.10834152, -0.16185072", \
            "-0.0973908, -0.11879448, -0.1509, -0.2044092", \
            "-0.1683216, -0.18972528, -0.2218308, -0.27534" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00176;
      rise_capacitance : 0.001817;
      fall_capacitance : 0.001703;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0626764, 0.04127272, 0.0091672, -0.044342", \
            "0.12091432, 0.09951064, 0.06740512, 0.01389592", \
            "0.2082712, 0.18686752, 0.154762, 0.1012528", \
            "0.353866, 0.33246232, 0.3003568, 0.2468476" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0115236, -0.00988008, -0.0419856, -0.0954948", \
            "-0.00390696, -0.02531064, -0.05741616, -0.11092536", \
            "-0.0270528, -0.04845648, -0.080562, -0.1340712", \
            "-0.0656292, -0.08703288, -0.1191384, -0.1726476" \
          );
        }
      }
    }
  }
  cell (casework_dlhrq) {
    area : 27.216;
    cell_leakage_power : 311.93;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1377482, 0.2295882009, 0.2935482015, 0.3993282025, 0.5764482042, 0.871648207, 1.363648212", \
            "0.1484342002, 0.2402742047, 0.3042342079, 0.4100142131, 0.5871342219, 0.8823342365, 1.374334261", \
            "0.1590380004, 0.2508780086, 0.3148380143, 0.4206180237, 0.5977380395, 0.8929380658, 1.38493811", \
            "0.1803278007, 0.2721678162, 0.336127827, 0.4419078448, 0.6190278747, 0.9142279245, 1.406228008", \
            "0.2229896013, 0.3148296315, 0.3787896525, 0.4845696872, 0.6616897453, 0.9568898422, 1.448890004", \
            "0.3082310027, 0.4000710621, 0.4640311034, 0.5698111719, 0.7469312864, 1.042131477, 1.534131796", \
            "0.4787138053, 0.5705539232, 0.6345140054, 0.7402941412, 0.9174143687, 1.212614748, 1.70461538" \
          );
        }
        rise_transition (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272706, 0.2194626, 0.3533106, 0.5746746, 0.9453306, 1.5630906, 2.5926906", \
            "0.0289086, 0.2211006, 0.3549486, 0.5763126, 0.9469686, 1.5647286, 2.5943286", \
            "0.030534, 0.222726, 0.356574, 0.577938, 0.948594, 1.566354, 2.595954", \
            "0.0337974, 0.2259894, 0.3598374, 0.5812014, 0.9518574, 1.5696174, 2.5992174", \
            "0.0403368, 0.2325288, 0.3663768, 0.5877408, 0.9583968, 1.5761568, 2.6057568", \
            "0.053403, 0.245595, 0.379443, 0.600807, 0.971463, 1.589223, 2.618823", \
            "0.0795354, 0.2717274, 0.4055754, 0.6269394, 0.9975954, 1.6153554, 2.6449554" \
          );
        }
        cell_fall (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1335482, 0.2074682009, 0.2589482015, 0.3440882025, 0.4866482042, 0.724248207, 1.120248212", \
            "0.1442342002, 0.2181542047, 0.2696342079, 0.3547742131, 0.4973342219, 0.7349342365, 1.130934261", \
            "0.1548380004, 0.2287580086, 0.2802380143, 0.3653780237, 0.5079380395, 0.7455380658, 1.14153811", \
            "0.1761278007, 0.2500478162, 0.301527827, 0.3866678448, 0.5292278747, 0.7668279245, 1.162828008", \
            "0.2187896013, 0.2927096315, 0.3441896525, 0.4293296872, 0.5718897453, 0.8094898422, 1.205490004", \
            "0.3040310027, 0.3779510621, 0.4294311034, 0.5145711719, 0.6571312864, 0.8947314774, 1.290731796", \
            "0.4745138053, 0.5484339232, 0.5999140054, 0.6850541412, 0.8276143687, 1.065214748, 1.46121538" \
          );
        }
        fall_transition (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258706, 0.2180626, 0.3519106, 0.5732746, 0.9439306, 1.5616906, 2.5912906", \
            "0.0275086, 0.2197006, 0.3535486, 0.5749126, 0.9455686, 1.5633286, 2.5929286", \
            "0.029134, 0.221326, 0.355174, 0.576538, 0.947194, 1.564954, 2.594554", \
            "0.0323974, 0.2245894, 0.3584374, 0.5798014, 0.9504574, 1.5682174, 2.5978174", \
            "0.0389368, 0.2311288, 0.3649768, 0.5863408, 0.9569968, 1.5747568, 2.6043568", \
            "0.052003, 0.244195, 0.378043, 0.599407, 0.970063, 1.587823, 2.617423", \
            "0.0781354, 0.2703274, 0.4041754, 0.6255394, 0.9961954, 1.6139554, 2.6435554" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1485482, 0.2403882009, 0.3043482015, 0.4101282025, 0.5872482042, 0.882448207, 1.374448212", \
            "0.1592342002, 0.2510742047, 0.3150342079, 0.4208142131, 0.5979342219, 0.8931342365, 1.385134261", \
            "0.1698380004, 0.2616780086, 0.3256380143, 0.4314180237, 0.6085380395, 0.9037380658, 1.39573811", \
            "0.1911278007, 0.2829678162, 0.346927827, 0.4527078448, 0.6298278747, 0.9250279245, 1.417028008", \
            "0.2337896013, 0.3256296315, 0.3895896525, 0.4953696872, 0.6724897453, 0.9676898422, 1.459690004", \
            "0.3190310027, 0.4108710621, 0.4748311034, 0.5806111719, 0.7577312864, 1.052931477, 1.544931796", \
            "0.4895138053, 0.5813539232, 0.6453140054, 0.7510941412, 0.9282143687, 1.223414748, 1.71541538" \
          );
        }
        rise_transition (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0278706, 0.2200626, 0.3539106, 0.5752746, 0.9459306, 1.5636906, 2.5932906", \
            "0.0295086, 0.2217006, 0.3555486, 0.5769126, 0.9475686, 1.5653286, 2.5949286", \
            "0.031134, 0.223326, 0.357174, 0.578538, 0.949194, 1.566954, 2.596554", \
            "0.0343974, 0.2265894, 0.3604374, 0.5818014, 0.9524574, 1.5702174, 2.5998174", \
            "0.0409368, 0.2331288, 0.3669768, 0.5883408, 0.9589968, 1.5767568, 2.6063568", \
            "0.054003, 0.246195, 0.380043, 0.601407, 0.972063, 1.589823, 2.619423", \
            "0.0801354, 0.2723274, 0.4061754, 0.6275394, 0.9981954, 1.6159554, 2.6455554" \
          );
        }
        cell_fall (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1451482, 0.2190682009, 0.2705482015, 0.3556882025, 0.4982482042, 0.735848207, 1.131848212", \
            "0.1558342002, 0.2297542047, 0.2812342079, 0.3663742131, 0.5089342219, 0.7465342365, 1.142534261", \
            "0.1664380004, 0.2403580086, 0.2918380143, 0.3769780237, 0.5195380395, 0.7571380658, 1.15313811", \
            "0.1877278007, 0.2616478162, 0.313127827, 0.3982678448, 0.5408278747, 0.7784279245, 1.174428008", \
            "0.2303896013, 0.3043096315, 0.3557896525, 0.4409296872, 0.5834897453, 0.8210898422, 1.217090004", \
            "0.3156310027, 0.3895510621, 0.4410311034, 0.5261711719, 0.6687312864, 0.9063314774, 1.302331796", \
            "0.4861138053, 0.5600339232, 0.6115140054, 0.6966541412, 0.8392143687, 1.076814748, 1.47281538" \
          );
        }
        fall_transition (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262706, 0.2184626, 0.3523106, 0.5736746, 0.9443306, 1.5620906, 2.5916906", \
            "0.0279086, 0.2201006, 0.3539486, 0.5753126, 0.9459686, 1.5637286, 2.5933286", \
            "0.029534, 0.221726, 0.355574, 0.576938, 0.947594, 1.565354, 2.594954", \
            "0.0327974, 0.2249894, 0.3588374, 0.5802014, 0.9508574, 1.5686174, 2.5982174", \
            "0.0393368, 0.2315288, 0.3653768, 0.5867408, 0.9573968, 1.5751568, 2.6047568", \
            "0.052403, 0.244595, 0.378443, 0.599807, 0.970463, 1.588223, 2.617823", \
            "0.0785354, 0.2707274, 0.4045754, 0.6259394, 0.9965954, 1.6143554, 2.6439554" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1049482, 0.1788682009, 0.2303482015, 0.3154882025, 0.4580482042, 0.695648207, 1.091648212", \
            "0.1156342002, 0.1895542047, 0.2410342079, 0.3261742131, 0.4687342219, 0.7063342365, 1.102334261", \
            "0.1262380004, 0.2001580086, 0.2516380143, 0.3367780237, 0.4793380395, 0.7169380658, 1.11293811", \
            "0.1475278007, 0.2214478162, 0.272927827, 0.3580678448, 0.5006278747, 0.7382279245, 1.134228008", \
            "0.1901896013, 0.2641096315, 0.3155896525, 0.4007296872, 0.5432897453, 0.7808898422, 1.176890004", \
            "0.2754310027, 0.3493510621, 0.4008311034, 0.4859711719, 0.6285312864, 0.8661314774, 1.262131796", \
            "0.4459138053, 0.5198339232, 0.5713140054, 0.6564541412, 0.7990143687, 1.036614748, 1.43261538" \
          );
        }
        fall_transition (nipcharge_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230706, 0.2152626, 0.3491106, 0.5704746, 0.9411306, 1.5588906, 2.5884906", \
            "0.0247086, 0.2169006, 0.3507486, 0.5721126, 0.9427686, 1.5605286, 2.5901286", \
            "0.026334, 0.218526, 0.352374, 0.573738, 0.944394, 1.562154, 2.591754", \
            "0.0295974, 0.2217894, 0.3556374, 0.5770014, 0.9476574, 1.5654174, 2.5950174", \
            "0.0361368, 0.2283288, 0.3621768, 0.5835408, 0.9541968, 1.5719568, 2.6015568", \
            "0.049203, 0.241395, 0.375243, 0.596607, 0.967263, 1.585023, 2.614623", \
            "0.0753354, 0.2675274, 0.4013754, 0.6227394, 0.9933954, 1.6111554, 2.6407554" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001454;
      rise_capacitance : 0.001391;
      fall_capacitance : 0.001517;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0742668, 0.05286312, 0.0207576, -0.0327516", \
            "0.16436136, 0.14295768, 0.11085216, 0.05734296", \
            "0.2995032, 0.27809952, 0.245994, 0.1924848", \
            "0.5247396, 0.50333592, 0.4712304, 0.4177212" \
          );
        }
        fall_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0815668, 0.06016312, 0.0280576, -0.0254516", \
            "0.17166136, 0.15025768, 0.11815216, 0.06464296", \
            "0.3068032, 0.28539952, 0.253294, 0.1997848", \
            "0.5320396, 0.51063592, 0.4785304, 0.4250212" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0190112, -0.04041488, -0.0725204, -0.1260296", \
            "-0.04340144, -0.06480512, -0.09691064, -0.15041984", \
            "-0.0799868, -0.10139048, -0.133496, -0.1870052", \
            "-0.1409624, -0.16236608, -0.1944716, -0.2479808" \
          );
        }
        fall_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0117112, -0.03311488, -0.0652204, -0.1187296", \
            "-0.03610144, -0.05750512, -0.08961064, -0.14311984", \
            "-0.0726868, -0.09409048, -0.126196, -0.1797052", \
            "-0.1336624, -0.15506608, -0.1871716, -0.2406808" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.001556;
      rise_capacitance : 0.001613;
      fall_capacitance : 0.001499;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (nipcharge_pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0789462, 0.11229612, 0.162321, 0.2456958" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.001668;
      rise_capacitance : 0.001709;
      fall_capacitance : 0.001627;
      max_transition : 2.5074;
    }
  }
  cell (casework_madeup_slgcp) {
    area : 30;
    cell_leakage_power : 400;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    leakage_power () {
      value : 380;
      when : "!CLK&GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 440;
      when : "CLK&GATE&!SCE&GCLK";
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L,\
               L L H : - : H,\
               L H L : - : H,\
               L H H : - : H,\
               H - - : - : N";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK*int_GATE";
      clock_gate_out_pin : true;
      min_capacitance : 0.001;
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (nipcharge_delay_7x7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "0.045, 0.053, 0.081, 0.161, 0.281, 0.441, 0.841", \
            "0.047, 0.055, 0.083, 0.163, 0.283, 0.443, 0.843", \
            "0.054, 0.062, 0.09, 0.17, 0.29, 0.45, 0.85", \
            "0.064, 0.072, 0.1, 0.18, 0.3, 0.46, 0.86", \
            "0.094, 0.102, 0.13, 0.21, 0.33, 0.49, 0.89", \
            "0.144, 0.152, 0.18, 0.26, 0.38, 0.54, 0.94", \
            "0.244, 0.252, 0.28, 0.36, 0.48, 0.64, 1.04" \
          );
        }
        rise_transition (nipcharge_delay_7x7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "0.0265, 0.0385, 0.0805, 0.2005, 0.3805, 0.6205, 1.221", \
            "0.0275, 0.0395, 0.0815, 0.2015, 0.3815, 0.6215, 1.221", \
            "0.031, 0.043, 0.085, 0.205, 0.385, 0.625, 1.225", \
            "0.036, 0.048, 0.09, 0.21, 0.39, 0.63, 1.23", \
            "0.051, 0.063, 0.105, 0.225, 0.405, 0.645, 1.245", \
            "0.076, 0.088, 0.13, 0.25, 0.43, 0.67, 1.27", \
            "0.126, 0.138, 0.18, 0.3, 0.48, 0.72, 1.32" \
          );
        }
        cell_fall (nipcharge_delay_7x7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "0.054, 0.06, 0.081, 0.141, 0.231, 0.351, 0.651", \
            "0.056, 0.062, 0.083, 0.143, 0.233, 0.353, 0.653", \
            "0.063, 0.069, 0.09, 0.15, 0.24, 0.36, 0.66", \
            "0.073, 0.079, 0.1, 0.16, 0.25, 0.37, 0.67", \
            "0.103, 0.109, 0.13, 0.19, 0.28, 0.4, 0.7", \
            "0.153, 0.159, 0.18, 0.24, 0.33, 0.45, 0.75", \
            "0.253, 0.259, 0.28, 0.34, 0.43, 0.55, 0.85" \
          );
        }
        fall_transition (nipcharge_delay_7x7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "0.0254, 0.0354, 0.0704, 0.1704, 0.3204, 0.5204, 1.02", \
            "0.0262, 0.0362, 0.0712, 0.1712, 0.3212, 0.5212, 1.021", \
            "0.029, 0.039, 0.074, 0.174, 0.324, 0.524, 1.024", \
            "0.033, 0.043, 0.078, 0.178, 0.328, 0.528, 1.028", \
            "0.045, 0.055, 0.09, 0.19, 0.34, 0.54, 1.04", \
            "0.065, 0.075, 0.11, 0.21, 0.36, 0.56, 1.06", \
            "0.105, 0.115, 0.15, 0.25, 0.4, 0.6, 1.1" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (nipcharge_power_7x7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "0.00212, 0.00232, 0.00302, 0.00502, 0.00802, 0.01202, 0.02202", \
            "0.00216, 0.00236, 0.00306, 0.00506, 0.00806, 0.01206, 0.02206", \
            "0.0023, 0.0025, 0.0032, 0.0052, 0.0082, 0.0122, 0.0222", \
            "0.0025, 0.0027, 0.0034, 0.0054, 0.0084, 0.0124, 0.0224", \
            "0.0031, 0.0033, 0.004, 0.006, 0.009, 0.013, 0.023", \
            "0.0041, 0.0043, 0.005, 0.007, 0.01, 0.014, 0.024", \
            "0.0061, 0.0063, 0.007, 0.009, 0.012, 0.016, 0.026" \
          );
        }
        fall_power (nipcharge_power_7x7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "0.00157, 0.00167, 0.00202, 0.00302, 0.00452, 0.00652, 0.01152", \
            "0.00161, 0.00171, 0.00206, 0.00306, 0.00456, 0.00656, 0.01156", \
            "0.00175, 0.00185, 0.0022, 0.0032, 0.0047, 0.0067, 0.0117", \
            "0.00195, 0.00205, 0.0024, 0.0034, 0.0049, 0.0069, 0.0119", \
            "0.00255, 0.00265, 0.003, 0.004, 0.0055, 0.0075, 0.0125", \
            "0.00355, 0.00365, 0.004, 0.005, 0.0065, 0.0085, 0.0135", \
            "0.00555, 0.00565, 0.006, 0.007, 0.0085, 0.0105, 0.0155" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00195;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0019;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (nipcharge_pulse_4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.101, 0.11, 0.15, 0.3" \
          );
        }
        fall_constraint (nipcharge_pulse_4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.121, 0.13, 0.17, 0.32" \
          );
        }
      }
      internal_power () {
        rise_power (nipcharge_passive_7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "0.00011, 0.00013, 0.0002, 0.0003, 0.0006, 0.0011, 0.0021" \
          );
        }
        fall_power (nipcharge_passive_7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "0.00012, 0.00014, 0.00021, 0.00031, 0.00061, 0.00111, 0.00211" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.0017;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0016;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SCE";
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.051, 0.042, 0.002, -0.148", \
            "0.069, 0.06, 0.02, -0.13", \
            "0.149, 0.14, 0.1, -0.05", \
            "0.449, 0.44, 0.4, 0.25" \
          );
        }
        fall_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.062, 0.053, 0.013, -0.137", \
            "0.089, 0.08, 0.04, -0.11", \
            "0.209, 0.2, 0.16, 0.01", \
            "0.659, 0.65, 0.61, 0.46" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SCE";
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.011, 0.029, 0.109, 0.409", \
            "0.002, 0.02, 0.1, 0.4", \
            "-0.038, -0.02, 0.06, 0.36", \
            "-0.188, -0.17, -0.09, 0.21" \
          );
        }
        fall_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.01, 0.028, 0.108, 0.408", \
            "-0.008, 0.01, 0.09, 0.39", \
            "-0.088, -0.07, 0.01, 0.31", \
            "-0.388, -0.37, -0.29, 0.01" \
          );
        }
      }
      internal_power () {
        rise_power (nipcharge_passive_7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "5e-5, 7e-5, 0.00014, 0.00024, 0.00054, 0.00104, 0.00204" \
          );
        }
        fall_power (nipcharge_passive_7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "5.4e-5, 7.4e-5, 0.000144, 0.000244, 0.000544, 0.001044, 0.002044" \
          );
        }
      }
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.00225;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0023;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!GATE";
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.071, 0.062, 0.022, -0.128", \
            "0.089, 0.08, 0.04, -0.11", \
            "0.169, 0.16, 0.12, -0.03", \
            "0.469, 0.46, 0.42, 0.27" \
          );
        }
        fall_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.082, 0.073, 0.033, -0.117", \
            "0.109, 0.1, 0.06, -0.09", \
            "0.229, 0.22, 0.18, 0.03", \
            "0.679, 0.67, 0.63, 0.48" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!GATE";
        rise_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.021, 0.039, 0.119, 0.419", \
            "0.012, 0.03, 0.11, 0.41", \
            "-0.028, -0.01, 0.07, 0.37", \
            "-0.178, -0.16, -0.08, 0.22" \
          );
        }
        fall_constraint (nipcharge_constraint_4x4) {
          index_1 ("0.01, 0.1, 0.5, 2");
          index_2 ("0.01, 0.1, 0.5, 2");
          values ( \
            "0.02, 0.038, 0.118, 0.418", \
            "0.002, 0.02, 0.1, 0.4", \
            "-0.078, -0.06, 0.02, 0.32", \
            "-0.378, -0.36, -0.28, 0.02" \
          );
        }
      }
      internal_power () {
        rise_power (nipcharge_passive_7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "6e-5, 8e-5, 0.00015, 0.00025, 0.00055, 0.00105, 0.00205" \
          );
        }
        fall_power (nipcharge_passive_7) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "6.5e-5, 8.5e-5, 0.000155, 0.000255, 0.000555, 0.001055, 0.002055" \
          );
        }
      }
    }
  }
}
