"""Graded layout labs: lab definitions (labs/<lab>/lab.toml), benches, the grader."""
