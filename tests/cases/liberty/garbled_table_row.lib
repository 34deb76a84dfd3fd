library ("salix_garbled_row") {
    cell ("salix_garbled_row__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0291000000, 0.0610000000, 0.3980000000", \
                        "0.0512000000, 0.09250O0000, 0.4330000000", \
                        "0.2440000000, 0.3360000000, 0.7010000000");
                }
            }
        }
    }
}
