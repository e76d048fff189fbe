# Resetting the next stage to vcm

## What failed

In the first sample-and-hold testbench the 2 pF next stage was reset to the vcm pin during phase 1. Each reset dumped the capacitor's charge into the vcm decoupling, and vcm jumped by about half the difference between the held output and vcm (about 10 mV for a 20 mV output), then took some 10 us to recover. Every transconductor that reads vcm integrates that error in phase 1.

## Cause

vcm is a high-impedance node (a diode pair at 122 nA behind 2 pF), made to be read by gates only.

## Fix

The testbench resets its next stage to a copy of vcm. A next stage that must be reset to the macro's vcm needs a buffer of its own.
