library ("case_bad_syntax") {
    time_unit : "1ns" "1ps";
    nom_voltage : : 1.8;
}
