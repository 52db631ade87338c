#!/usr/bin/env python3
"""Writes the synthetic waveforms that test the settling measure of the bias_startup bench."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent

FUNCTIONS = """.func settle(te, tau) {(1-exp(-max(time-te,0)/tau))*u(time-te)}
.func span(ta, tb) {u(time-ta)*u(tb-time)}"""


def wave(final, ramp_tau, release_tau, fast_tau, fast_extra=""):
    return (f"{final}*(settle(1u,{ramp_tau})*span(0,2.5u) + settle(4u,{release_tau})*span(4u,5.5u)"
            f" + settle(6.6u,{fast_tau}){fast_extra}*span(6.6u,8.2u))")


# the waveforms run while cmp_en is low, which it is for the whole synthetic transient. The control
# block raises cmp_en for its temperature sweep, which then sees the reference's temperature term alone
TRANSIENT = "(1 - v(cmp_en)/1.2)"
SWEEP = "v(cmp_en)/1.2"
REFERENCE_TEMPERATURE = "(15u + 0.1u*(temper + 40))"


def deck(title, bias, comparator, tail, common, reference, ammeter=True):
    lines = [f"* {title}", FUNCTIONS, ".csparam vdd_v=1.2", ".csparam vref_v=0.9",
             "vdd vdd 0 1.2", "vddc vddc 0 1.2", "vref vref 0 0.9", "vpd pd 0 0", "ven cmp_en 0 0",
             f"bbias vdd 0 i = ({bias})*{TRANSIENT}"]
    icmp = f"({comparator})*{TRANSIENT} + {REFERENCE_TEMPERATURE}*{SWEEP}"
    if ammeter:
        lines += [f"bcomparator vdd icmp i = {icmp}", "vicmp icmp 0 0"]
    else:
        lines += [f"bcomparator vdd 0 i = {icmp}"]
    lines += [f"btail vddc 0 i = ({tail})*{TRANSIENT}", f"bcommon vcm 0 v = {common}", "rcommon vcm 0 1k",
              f"breference vref 0 i = {reference}"]
    return "\n".join(lines) + "\n"


CASES = {
    "bias_settle_release_worst.cir": deck(
        "slowest signal is vcm after the pd release",
        wave("10u", "20n", "30n", "25n"),
        wave("20u", "30n", "60n", "40n"),
        wave("100u", "25n", "50n", "30n"),
        wave("0.75", "40n", "100n", "60n"),
        "0.25u*span(2.5u,4u)"),
    "bias_settle_ramp_worst.cir": deck(
        "slowest signal is icmp after the slow ramp, icmp overshoots after the fast ramp",
        wave("8u", "30n", "20n", "20n"),
        wave("12u", "80n", "30n", "1n", "*(1+0.1*span(6.6u,6.85u))"),
        wave("70u", "50n", "20n", "20n"),
        wave("0.7", "40n", "50n", "50n"),
        "0.6u*span(2.5u,4u)"),
    "bias_settle_never.cir": deck(
        "vcm still ramps at the end of the release window",
        wave("10u", "20n", "30n", "25n"),
        wave("20u", "30n", "60n", "40n"),
        wave("100u", "25n", "50n", "30n"),
        "0.75*(settle(1u,40n)*span(0,2.5u) + (time-4u)/1.5u*span(4u,5.5u) + settle(6.6u,60n)*span(6.6u,8.2u))",
        "0.25u*span(2.5u,4u)"),
    "bias_settle_stuck.cir": deck(
        "the core stays in its zero-current state after the pd release",
        "10u*(settle(1u,20n)*span(0,2.5u) + settle(6.6u,25n)*span(6.6u,8.2u))",
        "20u*(settle(1u,30n)*span(0,2.5u) + settle(6.6u,40n)*span(6.6u,8.2u))",
        "100u*(settle(1u,25n)*span(0,2.5u) + settle(6.6u,30n)*span(6.6u,8.2u))",
        wave("0.75", "40n", "100n", "60n"),
        "0.25u*span(2.5u,4u)"),
    "bias_settle_missing.cir": deck(
        "the icmp ammeter is missing",
        wave("10u", "20n", "30n", "25n"),
        wave("20u", "30n", "60n", "40n"),
        wave("100u", "25n", "50n", "30n"),
        wave("0.75", "40n", "100n", "60n"),
        "0.25u*span(2.5u,4u)",
        ammeter=False),
    "bias_settle_tail_worst.cir": deck(
        "slowest signal is the tail current after the pd release, which leaks 0.1 uA in pd",
        wave("10u", "20n", "30n", "25n"),
        wave("20u", "30n", "60n", "40n"),
        wave("120u", "25n", "150n", "30n") + " + 0.1u*span(2.5u,4u)",
        wave("0.75", "40n", "100n", "60n"),
        "0.4u*span(2.5u,4u)"),
    "bias_settle_tail_stuck.cir": deck(
        "the tail stays off after the pd release while the reference runs",
        wave("10u", "20n", "30n", "25n"),
        wave("20u", "30n", "60n", "40n"),
        "100u*(settle(1u,25n)*span(0,2.5u) + settle(6.6u,30n)*span(6.6u,8.2u))",
        wave("0.75", "40n", "100n", "60n"),
        "0.25u*span(2.5u,4u)"),
}

if __name__ == "__main__":
    for name, text in CASES.items():
        (HERE / name).write_text(text)
