# Test sheet

## Conditions

{{conditions}}

## Results

{{run}}

{{results}}

{{project_results}}

## Modes

{{modes}}

## Figure of merit

{{fom}}

## Figures

![A picture](picture.png)

Made by a test.

## Open items

{{open_items}}
