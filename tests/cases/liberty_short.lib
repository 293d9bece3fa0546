/* liberty_short.lib : a table with fewer values than its indices need */
library ("short") {
    cell ("broken") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.16");
                    values("0.02, 0.9", \
                        "0.3");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.16");
                    values("0.02, 0.9", \
                        "0.3, x1.2");
                }
            }
        }
    }
}
