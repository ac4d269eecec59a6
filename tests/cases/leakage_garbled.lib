library ("leakage_cells") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    default_cell_leakage_power : 0.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 2.0000000000;
    cell ("test_inv_1") {
        leakage_power () {
            value : 12.0;
            when : "A";
        }
        leakage_power () {
            value : 8.0;
            when : "!A";
        }
        cell_leakage_power : 10.000000000;
        pin ("A") {
            capacitance : 0.0020000000;
        }
    }
    cell ("test_nand2_1") {
        cell_leakage_power : 3O.0;
    }
    cell ("test_dff_1") {
        leakage_power () {
            value : 70.0;
            when : "D";
        }
        cell_leakage_power : 5.0000000000e+01;
    }
}
