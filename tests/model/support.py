import copy
import json
import os

from ratstrobe_model import Parameters

from . import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "model")


def case_table(name):
    with open(os.path.join(CASES, f"model_{name}.json"), encoding="utf-8") as handle:
        return json.load(handle)


def case(name, change=None):
    table = copy.deepcopy(case_table(name))
    if change is not None:
        change(table)
    return Parameters(table, origin=f"model_{name}.json")


def scale_pump(factor_up, factor_down=None):
    factor_down = factor_up if factor_down is None else factor_down

    def change(table):
        for name, factor in (("up", factor_up), ("down", factor_down)):
            table["pump"][name] = {key: [value * factor for value in values]
                                   for key, values in table["pump"][name].items()}
    return change


def build_folder(*parts):
    path = os.path.join(BUILD, *parts)
    os.makedirs(path, exist_ok=True)
    return path
