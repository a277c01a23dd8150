* membrane.param  {{ generated }}
* OTA device sizes in um; w is the width of all fingers of one device
{% for name, (device, devices) in members.items() %}
* {{ devices | join(" ") }}
.param ota_{{ name }}_w={{ "%.2f" | format(groups[name].w) }} ota_{{ name }}_l={{ "%.2f" | format(groups[name].l) }} ota_{{ name }}_nf={{ groups[name].nf }}
{% endfor %}
