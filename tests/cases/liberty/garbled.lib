library ("salix_garbled") {
    time_unit : "1ns";
    cell ("salix_garbled__buf_1") {
        area : 3.7536000000;
        pin ("A") }{ direction : "input"; }
    }
}
