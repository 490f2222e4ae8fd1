/* ls_lo2full at tt as the characterizer writes it for a cell definition that has lost the
   sub-rail levels of its input (no pin_rails: A driven from VSS to VDD); `evtrit liberty` refuses
   such a definition now. tests/test_libcheck.py puts this cell group in place of the committed
   one in a copy of the typical library. The cell's schematic states A=VSS,VMID. */
  cell (ls_lo2full) {
    area : 32.5312;
    cell_leakage_power : 0.002707;
    leakage_power () {
      when : "!A";
      value : 0.004732;
    }
    leakage_power () {
      when : "A";
      value : 0.000681;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VMID) {
      pg_type : primary_power;
      voltage_name : VMID;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007600;
      rise_capacitance : 0.007602;
      fall_capacitance : 0.007599;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.050095;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          values ( \
            "0.2329, 0.2836, 0.4005, 0.7307, 1.5886", \
            "0.2380, 0.2868, 0.4034, 0.7362, 1.5953", \
            "0.2447, 0.2900, 0.4062, 0.7448, 1.6101", \
            "0.2565, 0.3004, 0.4158, 0.7570, 1.6293", \
            "0.2752, 0.3183, 0.4318, 0.7721, 1.6481", \
            "0.2792, 0.3212, 0.4331, 0.7704, 1.6459" \
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.1473, 0.2020, 0.3517, 0.8155, 2.0435", \
            "0.1473, 0.2020, 0.3516, 0.8155, 2.0434", \
            "0.1472, 0.2018, 0.3515, 0.8153, 2.0433", \
            "0.1469, 0.2014, 0.3513, 0.8151, 2.0431", \
            "0.1474, 0.2018, 0.3516, 0.8149, 2.0428", \
            "0.1481, 0.2024, 0.3521, 0.8155, 2.0429" \
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "1.3869, 1.4434, 1.5732, 1.8728, 2.4235", \
            "1.3681, 1.4241, 1.5543, 1.8535, 2.4041", \
            "1.3766, 1.4324, 1.5622, 1.8614, 2.4114", \
            "1.4370, 1.4930, 1.6231, 1.9224, 2.4727", \
            "1.6161, 1.6721, 1.8021, 2.1015, 2.6520", \
            "2.0445, 2.1010, 2.2316, 2.5313, 3.0818" \
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.3496, 0.3744, 0.4305, 0.5592, 0.7977", \
            "0.3502, 0.3750, 0.4307, 0.5594, 0.7977", \
            "0.3505, 0.3751, 0.4309, 0.5595, 0.7977", \
            "0.3501, 0.3749, 0.4309, 0.5595, 0.7978", \
            "0.3498, 0.3745, 0.4307, 0.5595, 0.7977", \
            "0.3488, 0.3738, 0.4303, 0.5594, 0.7978" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          values ( \
            "0.022878, 0.024032, 0.024987, 0.025356, 0.025425", \
            "0.022588, 0.023543, 0.024479, 0.025137, 0.025338", \
            "0.021363, 0.021974, 0.022932, 0.024190, 0.025002", \
            "0.019545, 0.020048, 0.020990, 0.022575, 0.024061", \
            "0.017936, 0.018363, 0.019150, 0.020687, 0.022552", \
            "0.016574, 0.016927, 0.017578, 0.018841, 0.020679" \
          );
        }
        fall_power (energy_x1) {
          values ( \
            "0.045825, 0.045740, 0.045597, 0.045595, 0.045741", \
            "0.045515, 0.045418, 0.045284, 0.045287, 0.045431", \
            "0.045242, 0.045115, 0.045014, 0.045038, 0.045203", \
            "0.045006, 0.044918, 0.044834, 0.044915, 0.045078", \
            "0.044873, 0.044788, 0.044726, 0.044813, 0.045009", \
            "0.044747, 0.044679, 0.044621, 0.044712, 0.044927" \
          );
        }
      }
    }
  }
