/* sg13g2_seq_typ_1p20V_25C: sg13g2 sequential cells at 1.2 V, 25.0 C, process section mos_tt.
   Written by the Liberty writer from made-up job results of the booking tests (tests/cases/booked_libraries.py); do not edit.
   Each input pin's driver waveforms are measured at that pin behind its calibrated sg13g2 buffer driver.
   sg13g2_dfrbp_1: the CLK event switches Q and Q_N together, and OpenSTA adds the internal power of every output pin, so each holds an even share of it, less the CLK energy that the input group holds, plus what its own load adds.
   sg13g2_dfrbp_1: the RESET_B event switches Q and Q_N together, and OpenSTA adds the internal power of every output pin, so each holds an even share of it, less the RESET_B energy that the input group holds, plus what its own load adds.
   sg13g2_dfrbp_1: every input edge is booked on its pin in every state of its when partition; where the edge moves an output, the input group holds the energy of the same edge in a reference state and the output group what the event draws beyond it.
   leakage_power is the power of every source in a static hold: the cell's supply and the DC power delivered into each input pin.
   Not held in this library: the mission's cells sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_lgcp_1, sg13g2_sdfbbp_1.
   Not built by this plan: sg13g2_dfrbp_1 constraints (made-up job results of the booking tests).
*/
library (sg13g2_seq_typ_1p20V_25C) {
  delay_model : table_lookup;
  comment : "cellcornerpower, corner typ";
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_max_fanout : 8;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_seq_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_seq_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "sg13g2_dfrbp_1_CLK_rise";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.000186, 0.000372, 0.00093, 0.00186, 0.00279, 0.00372, 0.00465, 0.00558, 0.00651, 0.00744, 0.00837, 0.0093, 0.01023, 0.01116, 0.01209, 0.01302, 0.01395, 0.01488, 0.01581, 0.01674, 0.01767, 0.018228, 0.018414, 0.0186", \
      "0, 0.000966, 0.001932, 0.00483, 0.00966, 0.01449, 0.01932, 0.02415, 0.02898, 0.03381, 0.03864, 0.04347, 0.0483, 0.05313, 0.05796, 0.06279, 0.06762, 0.07245, 0.07728, 0.08211, 0.08694, 0.09177, 0.094668, 0.095634, 0.0966", \
      "0, 0.00174, 0.00348, 0.0087, 0.0174, 0.0261, 0.0348, 0.0435, 0.0522, 0.0609, 0.0696, 0.0783, 0.087, 0.0957, 0.1044, 0.1131, 0.1218, 0.1305, 0.1392, 0.1479, 0.1566, 0.1653, 0.17052, 0.17226, 0.174", \
      "0, 0.003294, 0.006588, 0.01647, 0.03294, 0.04941, 0.06588, 0.08235, 0.09882, 0.11529, 0.13176, 0.14823, 0.1647, 0.18117, 0.19764, 0.21411, 0.23058, 0.24705, 0.26352, 0.27999, 0.29646, 0.31293, 0.322812, 0.326106, 0.3294", \
      "0, 0.006408, 0.012816, 0.03204, 0.06408, 0.09612, 0.12816, 0.1602, 0.19224, 0.22428, 0.25632, 0.28836, 0.3204, 0.35244, 0.38448, 0.41652, 0.44856, 0.4806, 0.51264, 0.54468, 0.57672, 0.60876, 0.627984, 0.634392, 0.6408", \
      "0, 0.01263, 0.02526, 0.06315, 0.1263, 0.18945, 0.2526, 0.31575, 0.3789, 0.44205, 0.5052, 0.56835, 0.6315, 0.69465, 0.7578, 0.82095, 0.8841, 0.94725, 1.0104, 1.07355, 1.1367, 1.19985, 1.23774, 1.25037, 1.263", \
      "0, 0.025074, 0.050148, 0.12537, 0.25074, 0.37611, 0.50148, 0.62685, 0.75222, 0.87759, 1.00296, 1.12833, 1.2537, 1.37907, 1.50444, 1.62981, 1.75518, 1.88055, 2.00592, 2.13129, 2.25666, 2.38203, 2.45725, 2.48233, 2.5074" \
    );
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "sg13g2_dfrbp_1_CLK_fall";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.000186, 0.000372, 0.00093, 0.00186, 0.00279, 0.00372, 0.00465, 0.00558, 0.00651, 0.00744, 0.00837, 0.0093, 0.01023, 0.01116, 0.01209, 0.01302, 0.01395, 0.01488, 0.01581, 0.01674, 0.01767, 0.018228, 0.018414, 0.0186", \
      "0, 0.000966, 0.001932, 0.00483, 0.00966, 0.01449, 0.01932, 0.02415, 0.02898, 0.03381, 0.03864, 0.04347, 0.0483, 0.05313, 0.05796, 0.06279, 0.06762, 0.07245, 0.07728, 0.08211, 0.08694, 0.09177, 0.094668, 0.095634, 0.0966", \
      "0, 0.00174, 0.00348, 0.0087, 0.0174, 0.0261, 0.0348, 0.0435, 0.0522, 0.0609, 0.0696, 0.0783, 0.087, 0.0957, 0.1044, 0.1131, 0.1218, 0.1305, 0.1392, 0.1479, 0.1566, 0.1653, 0.17052, 0.17226, 0.174", \
      "0, 0.003294, 0.006588, 0.01647, 0.03294, 0.04941, 0.06588, 0.08235, 0.09882, 0.11529, 0.13176, 0.14823, 0.1647, 0.18117, 0.19764, 0.21411, 0.23058, 0.24705, 0.26352, 0.27999, 0.29646, 0.31293, 0.322812, 0.326106, 0.3294", \
      "0, 0.006408, 0.012816, 0.03204, 0.06408, 0.09612, 0.12816, 0.1602, 0.19224, 0.22428, 0.25632, 0.28836, 0.3204, 0.35244, 0.38448, 0.41652, 0.44856, 0.4806, 0.51264, 0.54468, 0.57672, 0.60876, 0.627984, 0.634392, 0.6408", \
      "0, 0.01263, 0.02526, 0.06315, 0.1263, 0.18945, 0.2526, 0.31575, 0.3789, 0.44205, 0.5052, 0.56835, 0.6315, 0.69465, 0.7578, 0.82095, 0.8841, 0.94725, 1.0104, 1.07355, 1.1367, 1.19985, 1.23774, 1.25037, 1.263", \
      "0, 0.025074, 0.050148, 0.12537, 0.25074, 0.37611, 0.50148, 0.62685, 0.75222, 0.87759, 1.00296, 1.12833, 1.2537, 1.37907, 1.50444, 1.62981, 1.75518, 1.88055, 2.00592, 2.13129, 2.25666, 2.38203, 2.45725, 2.48233, 2.5074" \
    );
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "sg13g2_dfrbp_1_D_rise";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.000186, 0.000372, 0.00093, 0.00186, 0.00279, 0.00372, 0.00465, 0.00558, 0.00651, 0.00744, 0.00837, 0.0093, 0.01023, 0.01116, 0.01209, 0.01302, 0.01395, 0.01488, 0.01581, 0.01674, 0.01767, 0.018228, 0.018414, 0.0186", \
      "0, 0.000966, 0.001932, 0.00483, 0.00966, 0.01449, 0.01932, 0.02415, 0.02898, 0.03381, 0.03864, 0.04347, 0.0483, 0.05313, 0.05796, 0.06279, 0.06762, 0.07245, 0.07728, 0.08211, 0.08694, 0.09177, 0.094668, 0.095634, 0.0966", \
      "0, 0.00174, 0.00348, 0.0087, 0.0174, 0.0261, 0.0348, 0.0435, 0.0522, 0.0609, 0.0696, 0.0783, 0.087, 0.0957, 0.1044, 0.1131, 0.1218, 0.1305, 0.1392, 0.1479, 0.1566, 0.1653, 0.17052, 0.17226, 0.174", \
      "0, 0.003294, 0.006588, 0.01647, 0.03294, 0.04941, 0.06588, 0.08235, 0.09882, 0.11529, 0.13176, 0.14823, 0.1647, 0.18117, 0.19764, 0.21411, 0.23058, 0.24705, 0.26352, 0.27999, 0.29646, 0.31293, 0.322812, 0.326106, 0.3294", \
      "0, 0.006408, 0.012816, 0.03204, 0.06408, 0.09612, 0.12816, 0.1602, 0.19224, 0.22428, 0.25632, 0.28836, 0.3204, 0.35244, 0.38448, 0.41652, 0.44856, 0.4806, 0.51264, 0.54468, 0.57672, 0.60876, 0.627984, 0.634392, 0.6408", \
      "0, 0.01263, 0.02526, 0.06315, 0.1263, 0.18945, 0.2526, 0.31575, 0.3789, 0.44205, 0.5052, 0.56835, 0.6315, 0.69465, 0.7578, 0.82095, 0.8841, 0.94725, 1.0104, 1.07355, 1.1367, 1.19985, 1.23774, 1.25037, 1.263", \
      "0, 0.025074, 0.050148, 0.12537, 0.25074, 0.37611, 0.50148, 0.62685, 0.75222, 0.87759, 1.00296, 1.12833, 1.2537, 1.37907, 1.50444, 1.62981, 1.75518, 1.88055, 2.00592, 2.13129, 2.25666, 2.38203, 2.45725, 2.48233, 2.5074" \
    );
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "sg13g2_dfrbp_1_D_fall";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.000186, 0.000372, 0.00093, 0.00186, 0.00279, 0.00372, 0.00465, 0.00558, 0.00651, 0.00744, 0.00837, 0.0093, 0.01023, 0.01116, 0.01209, 0.01302, 0.01395, 0.01488, 0.01581, 0.01674, 0.01767, 0.018228, 0.018414, 0.0186", \
      "0, 0.000966, 0.001932, 0.00483, 0.00966, 0.01449, 0.01932, 0.02415, 0.02898, 0.03381, 0.03864, 0.04347, 0.0483, 0.05313, 0.05796, 0.06279, 0.06762, 0.07245, 0.07728, 0.08211, 0.08694, 0.09177, 0.094668, 0.095634, 0.0966", \
      "0, 0.00174, 0.00348, 0.0087, 0.0174, 0.0261, 0.0348, 0.0435, 0.0522, 0.0609, 0.0696, 0.0783, 0.087, 0.0957, 0.1044, 0.1131, 0.1218, 0.1305, 0.1392, 0.1479, 0.1566, 0.1653, 0.17052, 0.17226, 0.174", \
      "0, 0.003294, 0.006588, 0.01647, 0.03294, 0.04941, 0.06588, 0.08235, 0.09882, 0.11529, 0.13176, 0.14823, 0.1647, 0.18117, 0.19764, 0.21411, 0.23058, 0.24705, 0.26352, 0.27999, 0.29646, 0.31293, 0.322812, 0.326106, 0.3294", \
      "0, 0.006408, 0.012816, 0.03204, 0.06408, 0.09612, 0.12816, 0.1602, 0.19224, 0.22428, 0.25632, 0.28836, 0.3204, 0.35244, 0.38448, 0.41652, 0.44856, 0.4806, 0.51264, 0.54468, 0.57672, 0.60876, 0.627984, 0.634392, 0.6408", \
      "0, 0.01263, 0.02526, 0.06315, 0.1263, 0.18945, 0.2526, 0.31575, 0.3789, 0.44205, 0.5052, 0.56835, 0.6315, 0.69465, 0.7578, 0.82095, 0.8841, 0.94725, 1.0104, 1.07355, 1.1367, 1.19985, 1.23774, 1.25037, 1.263", \
      "0, 0.025074, 0.050148, 0.12537, 0.25074, 0.37611, 0.50148, 0.62685, 0.75222, 0.87759, 1.00296, 1.12833, 1.2537, 1.37907, 1.50444, 1.62981, 1.75518, 1.88055, 2.00592, 2.13129, 2.25666, 2.38203, 2.45725, 2.48233, 2.5074" \
    );
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "sg13g2_dfrbp_1_RESET_B_rise";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.000186, 0.000372, 0.00093, 0.00186, 0.00279, 0.00372, 0.00465, 0.00558, 0.00651, 0.00744, 0.00837, 0.0093, 0.01023, 0.01116, 0.01209, 0.01302, 0.01395, 0.01488, 0.01581, 0.01674, 0.01767, 0.018228, 0.018414, 0.0186", \
      "0, 0.000966, 0.001932, 0.00483, 0.00966, 0.01449, 0.01932, 0.02415, 0.02898, 0.03381, 0.03864, 0.04347, 0.0483, 0.05313, 0.05796, 0.06279, 0.06762, 0.07245, 0.07728, 0.08211, 0.08694, 0.09177, 0.094668, 0.095634, 0.0966", \
      "0, 0.00174, 0.00348, 0.0087, 0.0174, 0.0261, 0.0348, 0.0435, 0.0522, 0.0609, 0.0696, 0.0783, 0.087, 0.0957, 0.1044, 0.1131, 0.1218, 0.1305, 0.1392, 0.1479, 0.1566, 0.1653, 0.17052, 0.17226, 0.174", \
      "0, 0.003294, 0.006588, 0.01647, 0.03294, 0.04941, 0.06588, 0.08235, 0.09882, 0.11529, 0.13176, 0.14823, 0.1647, 0.18117, 0.19764, 0.21411, 0.23058, 0.24705, 0.26352, 0.27999, 0.29646, 0.31293, 0.322812, 0.326106, 0.3294", \
      "0, 0.006408, 0.012816, 0.03204, 0.06408, 0.09612, 0.12816, 0.1602, 0.19224, 0.22428, 0.25632, 0.28836, 0.3204, 0.35244, 0.38448, 0.41652, 0.44856, 0.4806, 0.51264, 0.54468, 0.57672, 0.60876, 0.627984, 0.634392, 0.6408", \
      "0, 0.01263, 0.02526, 0.06315, 0.1263, 0.18945, 0.2526, 0.31575, 0.3789, 0.44205, 0.5052, 0.56835, 0.6315, 0.69465, 0.7578, 0.82095, 0.8841, 0.94725, 1.0104, 1.07355, 1.1367, 1.19985, 1.23774, 1.25037, 1.263", \
      "0, 0.025074, 0.050148, 0.12537, 0.25074, 0.37611, 0.50148, 0.62685, 0.75222, 0.87759, 1.00296, 1.12833, 1.2537, 1.37907, 1.50444, 1.62981, 1.75518, 1.88055, 2.00592, 2.13129, 2.25666, 2.38203, 2.45725, 2.48233, 2.5074" \
    );
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "sg13g2_dfrbp_1_RESET_B_fall";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.000186, 0.000372, 0.00093, 0.00186, 0.00279, 0.00372, 0.00465, 0.00558, 0.00651, 0.00744, 0.00837, 0.0093, 0.01023, 0.01116, 0.01209, 0.01302, 0.01395, 0.01488, 0.01581, 0.01674, 0.01767, 0.018228, 0.018414, 0.0186", \
      "0, 0.000966, 0.001932, 0.00483, 0.00966, 0.01449, 0.01932, 0.02415, 0.02898, 0.03381, 0.03864, 0.04347, 0.0483, 0.05313, 0.05796, 0.06279, 0.06762, 0.07245, 0.07728, 0.08211, 0.08694, 0.09177, 0.094668, 0.095634, 0.0966", \
      "0, 0.00174, 0.00348, 0.0087, 0.0174, 0.0261, 0.0348, 0.0435, 0.0522, 0.0609, 0.0696, 0.0783, 0.087, 0.0957, 0.1044, 0.1131, 0.1218, 0.1305, 0.1392, 0.1479, 0.1566, 0.1653, 0.17052, 0.17226, 0.174", \
      "0, 0.003294, 0.006588, 0.01647, 0.03294, 0.04941, 0.06588, 0.08235, 0.09882, 0.11529, 0.13176, 0.14823, 0.1647, 0.18117, 0.19764, 0.21411, 0.23058, 0.24705, 0.26352, 0.27999, 0.29646, 0.31293, 0.322812, 0.326106, 0.3294", \
      "0, 0.006408, 0.012816, 0.03204, 0.06408, 0.09612, 0.12816, 0.1602, 0.19224, 0.22428, 0.25632, 0.28836, 0.3204, 0.35244, 0.38448, 0.41652, 0.44856, 0.4806, 0.51264, 0.54468, 0.57672, 0.60876, 0.627984, 0.634392, 0.6408", \
      "0, 0.01263, 0.02526, 0.06315, 0.1263, 0.18945, 0.2526, 0.31575, 0.3789, 0.44205, 0.5052, 0.56835, 0.6315, 0.69465, 0.7578, 0.82095, 0.8841, 0.94725, 1.0104, 1.07355, 1.1367, 1.19985, 1.23774, 1.25037, 1.263", \
      "0, 0.025074, 0.050148, 0.12537, 0.25074, 0.37611, 0.50148, 0.62685, 0.75222, 0.87759, 1.00296, 1.12833, 1.2537, 1.37907, 1.50444, 1.62981, 1.75518, 1.88055, 2.00592, 2.13129, 2.25666, 2.38203, 2.45725, 2.48233, 2.5074" \
    );
  }

  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 100;
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 100;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
      driver_waveform_rise : "sg13g2_dfrbp_1_CLK_rise";
      driver_waveform_fall : "sg13g2_dfrbp_1_CLK_fall";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "D & RESET_B & Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!D & RESET_B & !Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "D & !RESET_B";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!D & !RESET_B";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "D & RESET_B & !Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!D & RESET_B & Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
      driver_waveform_rise : "sg13g2_dfrbp_1_D_rise";
      driver_waveform_fall : "sg13g2_dfrbp_1_D_fall";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "CLK & RESET_B & Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "CLK & RESET_B & !Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!CLK & RESET_B & Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!CLK & RESET_B & !Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "CLK & !RESET_B";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!CLK & !RESET_B";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003, 0.003, 0.003" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
      driver_waveform_rise : "sg13g2_dfrbp_1_RESET_B_rise";
      driver_waveform_fall : "sg13g2_dfrbp_1_RESET_B_fall";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!Q & CLK & D";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!Q & CLK & !D";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!Q & !CLK & D";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "!Q & !CLK & !D";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
      internal_power () {
        when : "Q";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255", \
            "0.0135, 0.0155, 0.0175, 0.0195, 0.0215, 0.0235, 0.0255" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK & D & !RESET_B";
        related_pg_pin : VDD;
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029, 0.031, 0.033, 0.035, 0.037, 0.039, 0.041", \
            "0.029, 0.031, 0.033, 0.035, 0.037, 0.039, 0.041", \
            "0.029, 0.031, 0.033, 0.035, 0.037, 0.039, 0.041", \
            "0.029, 0.031, 0.033, 0.035, 0.037, 0.039, 0.041", \
            "0.029, 0.031, 0.033, 0.035, 0.037, 0.039, 0.041", \
            "0.029, 0.031, 0.033, 0.035, 0.037, 0.039, 0.041", \
            "0.029, 0.031, 0.033, 0.035, 0.037, 0.039, 0.041" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK & D & !RESET_B";
        related_pg_pin : VDD;
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034, 0.036, 0.038, 0.04, 0.042, 0.044, 0.046", \
            "0.034, 0.036, 0.038, 0.04, 0.042, 0.044, 0.046", \
            "0.034, 0.036, 0.038, 0.04, 0.042, 0.044, 0.046", \
            "0.034, 0.036, 0.038, 0.04, 0.042, 0.044, 0.046", \
            "0.034, 0.036, 0.038, 0.04, 0.042, 0.044, 0.046", \
            "0.034, 0.036, 0.038, 0.04, 0.042, 0.044, 0.046", \
            "0.034, 0.036, 0.038, 0.04, 0.042, 0.044, 0.046" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK & !D & !RESET_B";
        related_pg_pin : VDD;
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039, 0.041, 0.043, 0.045, 0.047, 0.049, 0.051", \
            "0.039, 0.041, 0.043, 0.045, 0.047, 0.049, 0.051", \
            "0.039, 0.041, 0.043, 0.045, 0.047, 0.049, 0.051", \
            "0.039, 0.041, 0.043, 0.045, 0.047, 0.049, 0.051", \
            "0.039, 0.041, 0.043, 0.045, 0.047, 0.049, 0.051", \
            "0.039, 0.041, 0.043, 0.045, 0.047, 0.049, 0.051", \
            "0.039, 0.041, 0.043, 0.045, 0.047, 0.049, 0.051" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK & !D & !RESET_B";
        related_pg_pin : VDD;
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044, 0.046, 0.048, 0.05, 0.052, 0.054, 0.056", \
            "0.044, 0.046, 0.048, 0.05, 0.052, 0.054, 0.056", \
            "0.044, 0.046, 0.048, 0.05, 0.052, 0.054, 0.056", \
            "0.044, 0.046, 0.048, 0.05, 0.052, 0.054, 0.056", \
            "0.044, 0.046, 0.048, 0.05, 0.052, 0.054, 0.056", \
            "0.044, 0.046, 0.048, 0.05, 0.052, 0.054, 0.056", \
            "0.044, 0.046, 0.048, 0.05, 0.052, 0.054, 0.056" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225", \
            "0.0135, 0.015, 0.0165, 0.018, 0.0195, 0.021, 0.0225" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK & D & !RESET_B";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038", \
            "0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038", \
            "0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038", \
            "0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038", \
            "0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038", \
            "0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038", \
            "0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK & D & !RESET_B";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034, 0.0355, 0.037, 0.0385, 0.04, 0.0415, 0.043", \
            "0.034, 0.0355, 0.037, 0.0385, 0.04, 0.0415, 0.043", \
            "0.034, 0.0355, 0.037, 0.0385, 0.04, 0.0415, 0.043", \
            "0.034, 0.0355, 0.037, 0.0385, 0.04, 0.0415, 0.043", \
            "0.034, 0.0355, 0.037, 0.0385, 0.04, 0.0415, 0.043", \
            "0.034, 0.0355, 0.037, 0.0385, 0.04, 0.0415, 0.043", \
            "0.034, 0.0355, 0.037, 0.0385, 0.04, 0.0415, 0.043" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK & !D & !RESET_B";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039, 0.0405, 0.042, 0.0435, 0.045, 0.0465, 0.048", \
            "0.039, 0.0405, 0.042, 0.0435, 0.045, 0.0465, 0.048", \
            "0.039, 0.0405, 0.042, 0.0435, 0.045, 0.0465, 0.048", \
            "0.039, 0.0405, 0.042, 0.0435, 0.045, 0.0465, 0.048", \
            "0.039, 0.0405, 0.042, 0.0435, 0.045, 0.0465, 0.048", \
            "0.039, 0.0405, 0.042, 0.0435, 0.045, 0.0465, 0.048", \
            "0.039, 0.0405, 0.042, 0.0435, 0.045, 0.0465, 0.048" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK & !D & !RESET_B";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044, 0.0455, 0.047, 0.0485, 0.05, 0.0515, 0.053", \
            "0.044, 0.0455, 0.047, 0.0485, 0.05, 0.0515, 0.053", \
            "0.044, 0.0455, 0.047, 0.0485, 0.05, 0.0515, 0.053", \
            "0.044, 0.0455, 0.047, 0.0485, 0.05, 0.0515, 0.053", \
            "0.044, 0.0455, 0.047, 0.0485, 0.05, 0.0515, 0.053", \
            "0.044, 0.0455, 0.047, 0.0485, 0.05, 0.0515, 0.053", \
            "0.044, 0.0455, 0.047, 0.0485, 0.05, 0.0515, 0.053" \
          );
        }
      }
    }
  }
}
