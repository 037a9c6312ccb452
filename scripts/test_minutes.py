"""Minutes per test file from pytest's JUnit XML files (the CI column of spec/budget.yaml).

    python scripts/test_minutes.py build/w-gate/junit.xml build/w-rest/junit.xml
"""
from __future__ import annotations

import sys
import xml.etree.ElementTree as ET
from collections import defaultdict


def minutes(paths: list) -> dict:
    per = defaultdict(float)
    for p in paths:
        for case in ET.parse(p).getroot().iter("testcase"):
            per[case.get("classname", "?").split(".")[1] + ".py"] += float(case.get("time", 0)) / 60
    return dict(sorted(per.items(), key=lambda kv: -kv[1]))


if __name__ == "__main__":
    per = minutes(sys.argv[1:])
    for name, m in per.items():
        print(f"{m:7.2f} min  {name}")
    print(f"{sum(per.values()):7.2f} min  in all (one worker's test after another)")
