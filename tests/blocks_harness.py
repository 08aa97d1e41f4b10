"""Harness of the tests of the block simulation library"""

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "model" / "blocks.tcl"


class BlocksCase(unittest.TestCase):
    """Runs a Tcl body after sourcing model/blocks.tcl, in a folder of its own."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp()).resolve()
        self.addCleanup(shutil.rmtree, self.folder)

    def tcl(self, body, *words, environment=None):
        script = self.folder / "script.tcl"
        script.write_text(f"source {{{BLOCKS}}}\n{body}\n")
        result = subprocess.run(["tclsh", str(script), *map(str, words)], capture_output=True, text=True,
                                timeout=60, env=environment)
        return result.returncode, result.stdout.strip(), result.stderr

    def assertRuns(self, body, *words, environment=None):
        status, out, err = self.tcl(body, *words, environment=environment)
        self.assertEqual(status, 0, err)
        return out

    def assertFails(self, message, body, *words, environment=None):
        status, out, err = self.tcl(body, *words, environment=environment)
        self.assertEqual(status, 1, out)
        self.assertIn(f"model: error: {message}", err)
