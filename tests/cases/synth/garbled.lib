library ("garbled") {
    cell ("test_inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance 0.002;
        }
    }
}
