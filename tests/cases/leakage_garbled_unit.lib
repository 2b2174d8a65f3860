library ("leakage_small") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1 nanowatt";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        cell_leakage_power : 0.0045;
        leakage_power () {
            when : "!A&!B";
            related_pg_pin : "VPWR";
            value : 0.0015;
        }
        leakage_power () {
            when : "!A&!B";
            related_pg_pin : "VPB";
            value : 0.00025;
        }
        leakage_power () {
            when : "!A&B";
            related_pg_pin : "VPWR";
            value : 0.003;
        }
        leakage_power () {
            when : "A&!B";
            related_pg_pin : "VPWR";
            value : 0.0025;
        }
        leakage_power () {
            when : "A&B";
            related_pg_pin : "VPWR";
            value : 0.01075;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
        }
    }
}
