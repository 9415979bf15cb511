v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist {{ name }}"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 {{ bottom }} 60 {{ bottom }} {}
L 4 -60 -20 -60 {{ bottom }} {}
L 4 60 -20 60 {{ bottom }} {}
T {{ '{' }}{{ name }}{{ '}' }} -50 -15 0 0 0.2 0.2 {}
T {@name} -50 {{ bottom + 5 }} 0 0 0.2 0.2 {}
{% for pin in pins %}
L 7 -80 {{ pin.y }} -60 {{ pin.y }} {}
B 5 -82.5 {{ pin.y - 2.5 }} -77.5 {{ pin.y + 2.5 }} {name={{ pin.name }} dir=inout}
T {{ '{' }}{{ pin.name }}{{ '}' }} -55 {{ pin.y - 5 }} 0 0 0.15 0.15 {}
{% endfor %}
