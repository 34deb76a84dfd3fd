library ("salix_truncated") {
    time_unit : "1ns";
    cell ("salix_truncated__buf_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
        }
