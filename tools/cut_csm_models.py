#!/usr/bin/env python3
"""Cuts a csm.json from stackarc fit down to the named models, as a test case."""
import argparse
import json
import sys

KEPT = ("cell", "corner", "vdd", "temp", "ports", "power", "ground", "nwell", "pwell")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csm", required=True, help="csm.json written by stackarc fit")
    parser.add_argument("--commit", required=True, help="commit of the project that wrote it")
    parser.add_argument("--out", required=True)
    parser.add_argument("models", nargs="+", help="subcircuit names to keep")
    args = parser.parse_args()

    try:
        with open(args.csm) as handle:
            document = json.load(handle)
        models = {model["name"]: model for model in document["models"]}
        cut = {key: document[key] for key in KEPT}
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"{args.csm}: {error!r}")
    missing = [name for name in args.models if name not in models]
    if missing:
        sys.exit(f"{args.csm}: holds no model {', '.join(missing)}")

    cut["written_by"] = (f"stackarc fit at {document['corner']} of commit {args.commit}, cut to "
                         f"{len(args.models)} of its {len(models)} models by tools/cut_csm_models.py")
    cut["models"] = [models[name] for name in args.models]
    with open(args.out, "w") as handle:
        json.dump(cut, handle, separators=(",", ":"))
        handle.write("\n")


if __name__ == "__main__":
    main()
