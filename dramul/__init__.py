"""Sizing, drawing and sign-off of analog computing cells on SKY130 thick-oxide devices."""
