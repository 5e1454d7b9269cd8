"""The compression bench against runs that hold each of its levels for 36 ns, at the three corners."""
