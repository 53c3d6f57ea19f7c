import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path


def properties_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def kit_layers(path=None):
    """Maps the kit's layer names (Metal1.drawing) to (layer, datatype)."""
    path = Path(path) if path else properties_file()
    found = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        found[name.strip()] = (int(layer), int(datatype))
    return found


def lookup(names, path=None):
    layers = kit_layers(path)
    missing = [name for name in names if name not in layers]
    if missing:
        raise KeyError(f"layers missing from {path or properties_file()}: {', '.join(missing)}")
    return {name: layers[name] for name in names}
