"""Behavioural model of the lane: block parameters, eye, loop, acquisition and plant."""
