/* standby_cells.lib: three cells in the kit's Liberty layout, known figures */
library ("standby_cells") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    operating_conditions ("typical") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    cell ("gate") {
        area : 3.7536000000;
        cell_leakage_power : 0.9000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("flop") {
        leakage_power () {
            value : 2.5000000000;
            when : "CLK&D";
        }
        cell_leakage_power : 1.8000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1000000000, 0.3000000000");
                    values("0.0200000000, 0.0400000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1000000000, 0.3000000000");
                    values("0.0100000000, 0.0100000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0015000000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1000000000, 0.3000000000");
                    values("0.5000000000, 0.5000000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1000000000, 0.3000000000");
                    values("0.5000000000, 0.5000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("unused") {
        cell_leakage_power : 1000.0000000;
    }
}
