"""slewlab: graded SKY130 layout labs for logical-effort sizing."""
