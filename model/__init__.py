"""Behavioural model of the Noosig chain and its command bench."""
