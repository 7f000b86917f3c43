"""The kit's PCells (library SG13_dev) as gdstk cells: each made by its own klayout process, in a
folder of its own per drawing. Shared by the block drawings; it fetches PCells and nothing else."""
import os
import subprocess
import sys

import gdstk

PCELL_SCRIPT = """
import sys
sys.path += [sys.argv[1] + '/python', sys.argv[1] + '/python/pycell4klayout-api/source/python']
import klayout.db as db
import sg13g2_pycell_lib
ly = db.Layout()
ly.technology_name = 'sg13g2'
cell = ly.create_cell(sys.argv[2], 'SG13_dev', dict(a.split('=') for a in sys.argv[4:]))
cell.write(sys.argv[3])
"""


def fetch(lib, devices, folder, prefix):
    """devices: {key: (pcell name, {parameter: value})}; each cell is added to lib as PREFIX_KEY"""
    kp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
    # the kit's PCell library writes and deletes files of fixed names in the temporary folder, so
    # two drawings at once (sign-off's faults, other worktrees) collide there: each gets its own
    tmp = os.path.abspath(f"{folder}/tmp")
    os.makedirs(tmp, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=kp, TMPDIR=tmp)
    py = os.environ.get("PYTHON_EXE", sys.executable)
    cells = {}
    for key, (name, params) in devices.items():
        path = f"{folder}/{key}.gds"
        args = [f"{k}={v}" for k, v in params.items()]
        subprocess.run([py, "-c", PCELL_SCRIPT, kp, name, path] + args, env=env, check=True,
                       stdout=subprocess.DEVNULL)
        (c,) = [c for c in gdstk.read_gds(path).cells if c.name == name]
        c.name = f"{prefix}_{key}"
        lib.add(c)
        cells[key] = c
    return cells
