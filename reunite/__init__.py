"""reunite-sar measurements, tester trim and command benches."""
