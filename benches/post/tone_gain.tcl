#!/usr/bin/env tclsh
# Tone gain and cascode VCE peak from twotone.dat, without the IM3 lines

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc run {arguments} {
    measure::two_tone_entry tone_gain $arguments
}

measure::main tone_gain run $argv
