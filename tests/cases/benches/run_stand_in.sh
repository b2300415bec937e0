#!/bin/sh
# Runs a bench deck of benches/qfg_ota on a stand-in OTA (hand-written test
# input). Usage: run_stand_in.sh DECK VDD "gm=.. r=.. c=.. sign=.. ro=.. shift=.." OUTDIR
# The deck's title stays its first line; .param vdd and a qfg_ota that is the
# stand-in with the given parameters follow it, then the rest of the deck.
# FSK and FSK3 (default 0) set the stand-in's first-stage positive feedback, and
# T_RAMP (default 10u) the supplies' ramp of the startup deck.
set -eu
deck=$1; vdd=$2; params=$3; out=$4
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
{
  head -n 1 "$deck"
  echo ".param vdd=$vdd fsk=${FSK:-0} fsk3=${FSK3:-0} t_ramp=${T_RAMP:-10u}"
  cat "$here/stand_in_ota.spice"
  echo ".subckt qfg_ota INP INN OUTP OUTN SNP SNN VCM IBIAS VDD VSS"
  echo "x INP INN OUTP OUTN SNP SNN VCM IBIAS VDD VSS stand_in $params"
  sed -n '/^.subckt qfg_ota_nodes/,/^.ends/p' "$here/stand_in_ota.spice" | sed '1d;$d'
  echo ".ends qfg_ota"
  tail -n +2 "$deck"
} > "$out/run.sp"
cd "$out" && ngspice -b run.sp > run.log 2>&1
