#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py   datasheet figures from fresh simulation runs
# ----------------------------------------------------------------------------
import argparse
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = "signoff/kea_lowrail.toml"
RUNS = "build/plots"
DOC = "doc"
MODEL_SUPPLIES = [0.6, 0.7, 0.8]

# ============================================================================
# Runs
# ============================================================================
def simulate(bench, corner, supplies, name, keep):
    folder = os.path.join(RUNS, name)
    if keep and os.path.isdir(folder):
        return folder
    at = ",".join(f"{vdd:g}" for vdd in supplies)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={at}",
               "--samples", "0", "-j", "1", "--out", folder]
    print(" ".join(command), flush=True)

    # A row that misses still leaves its runs behind, so the exit code is not
    # judged here. A missing data file stops the script instead.
    subprocess.run(command, check=False)
    return folder


def run_folder(folder, bench, corner, vdd):
    path = os.path.join(folder, "spec", bench, f"{corner}_vdd_{vdd:g}")
    if not os.path.isdir(path):
        sys.exit(f"datasheet_plots.py: {path} is missing")
    return path


def read_columns(path):
    with open(path) as file:
        names = file.readline().split()
        rows = [[float(word) for word in line.split()] for line in file if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def figure_from(path, name):
    with open(path) as file:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", file.read())
    if not found:
        sys.exit(f"datasheet_plots.py: {path} prints no {name}")
    return float(found[-1])


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")

# ============================================================================
# Hold butterfly
# ============================================================================
def butterfly(keep):
    folder = simulate("hold_snm", "tt", [0.4], "hold_snm", keep)
    path = run_folder(folder, "hold_snm", "tt", 0.4)
    force_q = read_columns(os.path.join(path, "snm_force_q.dat"))
    force_qb = read_columns(os.path.join(path, "snm_force_qb.dat"))
    snm = figure_from(os.path.join(path, "post.log"), "snm_mv")

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(force_q["v-sweep"], force_q["v(x1.qb)"], label="QB with Q forced")
    axes.plot(force_qb["v(x1.q)"], force_qb["v-sweep"], label="Q with QB forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Hold butterfly, tt 27 C, VDDA 0.4 V, extracted bit cell (SNM {snm:.0f} mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    save(figure, "kea_hold_butterfly.png")

# ============================================================================
# Read waveforms
# ============================================================================
# The sense margin bench saves no replica bitline and writes no curves, so its
# deck is run again by hand with RBLR saved and each read written out.
def read_waveforms(keep):
    folder = simulate("sense_margin", "ss", [0.6], "sense_margin", keep)
    path = run_folder(folder, "sense_margin", "ss", 0.6)
    with open(os.path.join(path, "run.sp")) as file:
        deck = file.read()

    deck, saved = re.subn(r"(?m)^save (.*)$", r"save \1 v(rblr)\nset wr_singlescale\nset wr_vecnames", deck, count=1)
    deck, timed = re.subn(r"(?m)^\s*tran 0\.5n 300n( 0 5n)?$",
                          "tran 0.5n 300n 0 5n\n"
                          "if $dval eq 1\n"
                          "wrdata read_one.dat v(rwl0) v(rbl) v(rblr) v(sae) v(vref)\n"
                          "else\n"
                          "wrdata read_zero.dat v(rwl0) v(rbl) v(rblr) v(sae) v(vref)\n"
                          "end", deck, count=1)
    if not (saved and timed):
        sys.exit("datasheet_plots.py: the sense margin deck no longer has its save and tran lines")

    waves = os.path.join(RUNS, "read_waves")
    os.makedirs(waves, exist_ok=True)
    with open(os.path.join(waves, "run.sp"), "w") as file:
        file.write(deck)
    with open(os.path.join(path, "cells.spice")) as source, open(os.path.join(waves, "cells.spice"), "w") as copy:
        copy.write(source.read())
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(folder, "spice")))
    with open(os.path.join(waves, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=waves, env=environment, stdout=log, stderr=subprocess.STDOUT, check=True)

    one = read_columns(os.path.join(waves, "read_one.dat"))
    zero = read_columns(os.path.join(waves, "read_zero.dat"))
    figure, axes = plt.subplots(figsize=(8, 5))
    nanoseconds = lambda times: [1e9 * t for t in times]
    axes.plot(nanoseconds(one["time"]), one["v(rwl0)"], color="0.6", label="RWL0")
    axes.plot(nanoseconds(one["time"]), one["v(rbl)"], label="RBL, read of 1")
    axes.plot(nanoseconds(zero["time"]), zero["v(rbl)"], label="RBL, read of 0")
    axes.plot(nanoseconds(one["time"]), one["v(rblr)"], label="replica bitline")
    axes.plot(nanoseconds(one["time"]), one["v(sae)"], label="SAE")
    axes.plot(nanoseconds(one["time"]), one["v(vref)"], color="0.3", linestyle="--", label="VREF")
    axes.set_xlim(40, 120)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Read of one column beside the replica, ss 0 C, VDDA 0.6 V")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right")
    figure.tight_layout()
    save(figure, "kea_read_waveforms.png")

# ============================================================================
# Access time against supply
# ============================================================================
def access_time(keep):
    folder = simulate("model", "ss", MODEL_SUPPLIES, "model", keep)
    model, transistors = [], []
    for vdd in MODEL_SUPPLIES:
        log = os.path.join(run_folder(folder, "model", "ss", vdd), "command.log")
        model.append(figure_from(log, "t_model_ns"))
        transistors.append(figure_from(log, "t_transistor_ns"))

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(MODEL_SUPPLIES, model, marker="o", label="behavioural model")
    axes.plot(MODEL_SUPPLIES, transistors, marker="s", linestyle="none", label="whole-macro transistor run")
    axes.set_xlabel("VDDA (V)")
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(bottom=0)
    axes.set_title("Access time from the clock edge, ss 0 C")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    save(figure, "kea_access_vdda.png")

# ============================================================================
# Main
# ============================================================================
parser = argparse.ArgumentParser()
parser.add_argument("--keep", action="store_true", help="reuse run folders already in build/plots")
options = parser.parse_args()

butterfly(options.keep)
read_waveforms(options.keep)
access_time(options.keep)
