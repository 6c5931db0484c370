#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# deps.sh   installs or checks what the build and the tests use
# ------------------------------------------------------------------------------
set -u

apt_packages="make tcl tcllib patch git"
missing=""
for package in $apt_packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "installing:$missing"
    if ! { apt-get update -q >/dev/null &&
           DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing >/dev/null; }; then
        echo "deps: apt-get could not install:$missing" >&2
        exit 1
    fi
fi

# The EDA tools and the kit come with the machine image, and no registry has them.
for tool in magic netgen ngspice klayout xschem signoff tclsh; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "deps: missing tool $tool" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "deps: no kit ihp-sg13g2 under PDK_ROOT '${PDK_ROOT:-}'" >&2
    exit 1
fi
