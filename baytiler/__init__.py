"""baytiler: matched analog structures for sky130A and ihp-sg13g2 from one description."""
