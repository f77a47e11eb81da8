"""Behavioural model of Bukaro and its fit."""
