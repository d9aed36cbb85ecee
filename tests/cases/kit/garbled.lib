library ("case_garbled") {
    time_unit : "1ns";
    cell ("case_open") {
        pin ("A") {
            direction : "input";
    }
}
