import importlib
import importlib.abc
import importlib.util
import sys


# charlib imports PySpice, and c4m-pyspice installs as c4m.PySpice. Each PySpice module is served as the c4m
# module of the same name, so that both names give one set of modules and classes.
class Alias(importlib.abc.MetaPathFinder, importlib.abc.Loader):
    def find_spec(self, name, path=None, target=None):
        if name == "PySpice" or name.startswith("PySpice."):
            return importlib.util.spec_from_loader(name, self)
        return None

    def create_module(self, spec):
        return importlib.import_module(f"c4m.{spec.name}")

    def exec_module(self, module):
        pass


if not any(isinstance(finder, Alias) for finder in sys.meta_path):
    sys.meta_path.insert(0, Alias())
