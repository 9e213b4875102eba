"""Bortune: least-gate-area sizing of a start-up-free MOS-only SKY130 voltage reference."""
