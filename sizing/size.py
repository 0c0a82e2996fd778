#!/usr/bin/env python3
import importlib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from tables import Tables, TableError  # noqa: E402

TOOLS = {"sweep", "tables", "size"}
GRID = 0.01


def snap(value):
    return round(round(value / GRID) * GRID, 2)


def blocks():
    return sorted(p.stem for p in HERE.glob("*.py") if p.stem not in TOOLS and not p.stem.startswith("_"))


def lines(tables):
    for block in blocks():
        module = importlib.import_module(block)
        if not hasattr(module, "sizes"):
            raise SystemExit(f"size: sizing/{block}.py has no sizes(tables)")
        for instance, size in sorted(module.sizes(tables).items()):
            text = f"{block} {instance} w={snap(size['w']):.2f} l={snap(size['l']):.2f}"
            if "m" in size:
                text += f" m={int(size['m'])}"
            yield text


def main():
    try:
        tables = Tables()
    except TableError as error:
        sys.exit(f"size: {error}")
    for text in lines(tables):
        print(text)


if __name__ == "__main__":
    main()
