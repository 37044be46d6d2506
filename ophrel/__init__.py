"""Measurements that the Ophrel benches make outside ngspice."""
