# Kit layer numbers

import os
import xml.etree.ElementTree as ElementTree


class KitError(RuntimeError):
    pass


def layer_file():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def kit_layers(path=None):
    """Map 'Metal1.drawing' and the like to (layer, datatype) from the kit's layer properties."""
    path = path or layer_file()
    if not os.path.isfile(path):
        raise KitError(f"the kit's layer file {path} does not exist")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(number), int(datatype))
    return layers
