magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1630 14486 4630 14756
rect -2000 10026 15808 14486
rect -1630 6464 15508 10026
rect -1830 6454 15508 6464
rect -1840 2001 15508 6454
rect -2000 -1604 15508 2001
rect -2000 -1612 5340 -1604
rect -2000 -2000 3630 -1612
<< metal1 >>
rect 4339 11336 4419 11356
rect 4339 11296 4359 11336
rect 4399 11296 4419 11336
rect 4339 11116 4419 11296
rect 8591 11336 8671 11356
rect 8591 11296 8611 11336
rect 8651 11296 8671 11336
rect 8591 11116 8671 11296
rect 10479 11336 10559 11356
rect 10479 11296 10499 11336
rect 10539 11296 10559 11336
rect 10479 11116 10559 11296
rect 6933 10736 7167 10756
rect 6933 10696 7107 10736
rect 7147 10696 7167 10736
rect 6933 10676 7167 10696
rect 11581 10736 11815 10756
rect 11581 10696 11755 10736
rect 11795 10696 11815 10736
rect 11581 10676 11815 10696
rect 6933 10516 6993 10676
rect 11581 10516 11641 10676
rect 5853 10446 5933 10466
rect 5853 10406 5873 10446
rect 5913 10406 5933 10446
rect 5853 10226 5933 10406
rect 12609 10446 12689 10466
rect 12609 10406 12629 10446
rect 12669 10406 12689 10446
rect 12609 10226 12689 10406
rect 3805 6448 3885 6468
rect 3805 6408 3825 6448
rect 3865 6408 3885 6448
rect 3805 6228 3885 6408
rect 4857 6448 4971 6468
rect 4857 6408 4911 6448
rect 4951 6408 4971 6448
rect 4857 6388 4971 6408
rect 6777 6448 6857 6468
rect 6777 6408 6797 6448
rect 6837 6408 6857 6448
rect 4857 6228 4917 6388
rect 6777 6228 6857 6408
rect 8391 6448 8471 6468
rect 8391 6408 8411 6448
rect 8451 6408 8471 6448
rect 8391 6228 8471 6408
rect 10351 6148 10465 6168
rect 10351 6108 10405 6148
rect 10445 6108 10465 6148
rect 10351 6088 10465 6108
rect 11377 6148 11491 6168
rect 11377 6108 11431 6148
rect 11471 6108 11491 6148
rect 11377 6088 11491 6108
rect 10351 5928 10411 6088
rect 11377 5928 11437 6088
rect 3925 2834 4005 2854
rect 3925 2794 3945 2834
rect 3985 2794 4005 2834
rect 3925 2614 4005 2794
rect 5147 2834 5227 2854
rect 5147 2794 5167 2834
rect 5207 2794 5227 2834
rect 5147 2614 5227 2794
rect 6895 2834 7009 2854
rect 6895 2794 6949 2834
rect 6989 2794 7009 2834
rect 6895 2774 7009 2794
rect 7921 2834 8035 2854
rect 7921 2794 7975 2834
rect 8015 2794 8035 2834
rect 7921 2774 8035 2794
rect 6895 2614 6955 2774
rect 7921 2614 7981 2774
<< via1 >>
rect 4359 11296 4399 11336
rect 8611 11296 8651 11336
rect 10499 11296 10539 11336
rect 7107 10696 7147 10736
rect 11755 10696 11795 10736
rect 3634 10580 3674 10620
rect 5873 10406 5913 10446
rect 12629 10406 12669 10446
rect 5418 10009 5458 10049
rect 12174 10009 12214 10049
rect 6622 9864 6662 9904
rect 11270 9864 11310 9904
rect 7526 9564 7566 9604
rect 10014 9564 10054 9604
rect 3825 6408 3865 6448
rect 4911 6408 4951 6448
rect 6797 6408 6837 6448
rect 8411 6408 8451 6448
rect 10405 6108 10445 6148
rect 11431 6108 11471 6148
rect 5492 5942 5532 5982
rect 9340 5942 9380 5982
rect 12012 5792 12052 5832
rect 10030 5576 10070 5616
rect 3510 5426 3550 5466
rect 6182 5426 6222 5466
rect 3945 2794 3985 2834
rect 5167 2794 5207 2834
rect 6949 2794 6989 2834
rect 7975 2794 8015 2834
rect 5884 2328 5924 2368
rect 8556 2328 8596 2368
rect 3510 1812 3550 1852
rect 6574 1812 6614 1852
rect 3280 408 3320 448
<< metal2 >>
rect 4339 11336 4419 11356
rect 4339 11296 4359 11336
rect 4399 11296 4419 11336
rect 4339 11276 4419 11296
rect 8591 11336 8671 11356
rect 8591 11296 8611 11336
rect 8651 11296 8671 11336
rect 8591 11276 8671 11296
rect 10479 11336 10559 11356
rect 10479 11296 10499 11336
rect 10539 11296 10559 11336
rect 10479 11276 10559 11296
rect 3624 10620 3844 11078
rect 7087 10736 7167 10756
rect 7087 10696 7107 10736
rect 7147 10696 7167 10736
rect 7087 10676 7167 10696
rect 11735 10736 11815 10756
rect 11735 10696 11755 10736
rect 11795 10696 11815 10736
rect 11735 10676 11815 10696
rect 3624 10580 3634 10620
rect 3674 10580 3844 10620
rect 3624 10122 3844 10580
rect 5853 10446 5933 10466
rect 5853 10406 5873 10446
rect 5913 10406 5933 10446
rect 5853 10386 5933 10406
rect 12609 10446 12689 10466
rect 12609 10406 12629 10446
rect 12669 10406 12689 10446
rect 12609 10386 12689 10406
rect 5408 10049 5628 10062
rect 5408 10009 5418 10049
rect 5458 10009 5628 10049
rect 5408 9996 5628 10009
rect 6612 9904 6832 10062
rect 6612 9864 6622 9904
rect 6662 9864 6832 9904
rect 6612 9706 6832 9864
rect 7516 9604 7736 10062
rect 10004 9604 10224 10062
rect 11260 9904 11480 10062
rect 12164 10049 12384 10062
rect 12164 10009 12174 10049
rect 12214 10009 12384 10049
rect 12164 9996 12384 10009
rect 11260 9864 11270 9904
rect 11310 9864 11480 9904
rect 11260 9706 11480 9864
rect 7516 9564 7526 9604
rect 7566 9564 7736 9604
rect 10004 9564 10014 9604
rect 10054 9564 10224 9604
rect 7516 9106 7736 9564
rect 10004 9106 10224 9564
rect 3805 6448 3885 6468
rect 3805 6408 3825 6448
rect 3865 6408 3885 6448
rect 3805 6388 3885 6408
rect 4891 6448 4971 6468
rect 4891 6408 4911 6448
rect 4951 6408 4971 6448
rect 4891 6388 4971 6408
rect 6777 6448 6857 6468
rect 6777 6408 6797 6448
rect 6837 6408 6857 6448
rect 6777 6388 6857 6408
rect 8391 6448 8471 6468
rect 8391 6408 8411 6448
rect 8451 6408 8471 6448
rect 8391 6388 8471 6408
rect 5222 5982 5542 6190
rect 9070 5982 9390 6190
rect 10385 6148 10465 6168
rect 10385 6108 10405 6148
rect 10445 6108 10465 6148
rect 10385 6088 10465 6108
rect 11411 6148 11491 6168
rect 11411 6108 11431 6148
rect 11471 6108 11491 6148
rect 11411 6088 11491 6108
rect 4649 5942 4689 5982
rect 5222 5942 5492 5982
rect 5532 5942 5542 5982
rect 8203 5942 8243 5982
rect 9070 5942 9340 5982
rect 9380 5942 9390 5982
rect 5222 5734 5542 5942
rect 9070 5734 9390 5942
rect 11742 5832 12062 5890
rect 11169 5792 11209 5832
rect 11742 5792 12012 5832
rect 12052 5792 12062 5832
rect 11742 5734 12062 5792
rect 3500 5466 3720 5674
rect 10010 5616 10090 5636
rect 10010 5576 10030 5616
rect 10070 5576 10090 5616
rect 10010 5556 10090 5576
rect 6162 5466 6242 5486
rect 3500 5426 3510 5466
rect 3550 5426 3720 5466
rect 6162 5426 6182 5466
rect 6222 5426 6242 5466
rect 3500 5218 3720 5426
rect 6162 5406 6242 5426
rect 3925 2834 4005 2854
rect 3925 2794 3945 2834
rect 3985 2794 4005 2834
rect 3925 2774 4005 2794
rect 5147 2834 5227 2854
rect 5147 2794 5167 2834
rect 5207 2794 5227 2834
rect 5147 2774 5227 2794
rect 6929 2834 7009 2854
rect 6929 2794 6949 2834
rect 6989 2794 7009 2834
rect 6929 2774 7009 2794
rect 7955 2834 8035 2854
rect 7955 2794 7975 2834
rect 8015 2794 8035 2834
rect 7955 2774 8035 2794
rect 5614 2368 5934 2576
rect 8286 2368 8606 2576
rect 4943 2328 4983 2368
rect 5614 2328 5884 2368
rect 5924 2328 5934 2368
rect 7713 2328 7753 2368
rect 8286 2328 8556 2368
rect 8596 2328 8606 2368
rect 5614 2120 5934 2328
rect 8286 2120 8606 2328
rect 3500 1852 3720 2060
rect 6564 1852 6784 2060
rect 3500 1812 3510 1852
rect 3550 1812 3720 1852
rect 6564 1812 6574 1852
rect 6614 1812 6784 1852
rect 3500 1604 3720 1812
rect 6564 1604 6784 1812
rect 3260 448 3340 468
rect 3260 408 3280 448
rect 3320 408 3340 448
rect 3260 388 3340 408
<< via2 >>
rect 4359 11296 4399 11336
rect 8611 11296 8651 11336
rect 10499 11296 10539 11336
rect 7107 10696 7147 10736
rect 11755 10696 11795 10736
rect 3874 10580 3914 10620
rect 7766 10580 7806 10620
rect 10254 10580 10294 10620
rect 5873 10406 5913 10446
rect 12629 10406 12669 10446
rect 6862 10280 6902 10320
rect 11510 10280 11550 10320
rect 5658 10135 5698 10175
rect 12414 10135 12454 10175
rect 6078 10009 6118 10049
rect 6982 9864 7022 9904
rect 12834 10009 12874 10049
rect 11630 9864 11670 9904
rect 4834 9564 4874 9604
rect 9446 9564 9486 9604
rect 10734 9564 10774 9604
rect 3825 6408 3865 6448
rect 4911 6408 4951 6448
rect 6797 6408 6837 6448
rect 8411 6408 8451 6448
rect 10405 6108 10445 6148
rect 11431 6108 11471 6148
rect 11069 5792 11109 5832
rect 10030 5576 10070 5616
rect 10270 5576 10310 5616
rect 11296 5576 11336 5616
rect 3750 5426 3790 5466
rect 4776 5426 4816 5466
rect 6182 5426 6222 5466
rect 6422 5426 6462 5466
rect 8036 5426 8076 5466
rect 3945 2794 3985 2834
rect 5167 2794 5207 2834
rect 6949 2794 6989 2834
rect 7975 2794 8015 2834
rect 4843 2328 4883 2368
rect 3750 1812 3790 1852
rect 4972 1812 5012 1852
rect 6814 1812 6854 1852
rect 7840 1812 7880 1852
rect 3280 408 3320 448
<< metal3 >>
rect 170 4444 230 4464
rect 170 4404 180 4444
rect 220 4404 230 4444
rect 170 830 230 4404
rect 370 4244 430 12756
rect 770 8658 830 12756
rect 770 8618 780 8658
rect 820 8618 830 8658
rect 770 8598 830 8618
rect 370 4204 380 4244
rect 420 4204 430 4244
rect 370 4184 430 4204
rect 170 790 180 830
rect 220 790 230 830
rect 170 0 230 790
rect 570 4044 630 4064
rect 570 4004 580 4044
rect 620 4004 630 4044
rect 570 0 630 4004
rect 970 3844 1030 12756
rect 1970 12476 2030 12496
rect 1970 12436 1980 12476
rect 2020 12436 2030 12476
rect 1770 8458 1830 8478
rect 1770 8418 1780 8458
rect 1820 8418 1830 8458
rect 970 3804 980 3844
rect 1020 3804 1030 3844
rect 970 3784 1030 3804
rect 1170 7258 1230 7278
rect 1170 7218 1180 7258
rect 1220 7218 1230 7258
rect 1170 0 1230 7218
rect 1570 7058 1630 7078
rect 1570 7018 1580 7058
rect 1620 7018 1630 7058
rect 1370 3644 1430 3664
rect 1370 3604 1380 3644
rect 1420 3604 1430 3644
rect 1370 0 1430 3604
rect 1570 0 1630 7018
rect 1770 3444 1830 8418
rect 1970 7658 2030 12436
rect 1970 7618 1980 7658
rect 2020 7618 2030 7658
rect 1970 7598 2030 7618
rect 2170 12476 2230 12496
rect 2170 12436 2180 12476
rect 2220 12436 2230 12476
rect 2170 12076 2230 12436
rect 2170 12036 2180 12076
rect 2220 12036 2230 12076
rect 1770 3404 1780 3444
rect 1820 3404 1830 3444
rect 1770 3384 1830 3404
rect 2170 6858 2230 12036
rect 2170 6818 2180 6858
rect 2220 6818 2230 6858
rect 2170 2844 2230 6818
rect 2370 12076 2430 12096
rect 2370 12036 2380 12076
rect 2420 12036 2430 12076
rect 2370 8258 2430 12036
rect 2370 8218 2380 8258
rect 2420 8218 2430 8258
rect 2370 3244 2430 8218
rect 2370 3204 2380 3244
rect 2420 3204 2430 3244
rect 2370 3184 2430 3204
rect 2570 7458 2630 12756
rect 4349 11336 4409 11356
rect 4349 11296 4359 11336
rect 4399 11296 4409 11336
rect 2570 7418 2580 7458
rect 2620 7418 2630 7458
rect 2170 2804 2180 2844
rect 2220 2804 2230 2844
rect 2170 2784 2230 2804
rect 2570 1044 2630 7418
rect 3864 10620 3924 10640
rect 3864 10580 3874 10620
rect 3914 10580 3924 10620
rect 3864 7458 3924 10580
rect 4349 8058 4409 11296
rect 8601 11336 8661 11356
rect 8601 11296 8611 11336
rect 8651 11296 8661 11336
rect 7097 10736 7157 10756
rect 7097 10696 7107 10736
rect 7147 10696 7157 10736
rect 5863 10446 5923 10466
rect 5863 10406 5873 10446
rect 5913 10406 5923 10446
rect 5648 10175 5708 10195
rect 5648 10135 5658 10175
rect 5698 10135 5708 10175
rect 4824 9604 4884 9624
rect 4824 9564 4834 9604
rect 4874 9564 4884 9604
rect 4824 8658 4884 9564
rect 4824 8618 4834 8658
rect 4874 8618 4884 8658
rect 4824 8598 4884 8618
rect 4349 8018 4359 8058
rect 4399 8018 4409 8058
rect 4349 7998 4409 8018
rect 4766 8058 4826 8078
rect 4766 8018 4776 8058
rect 4816 8018 4826 8058
rect 3864 7418 3874 7458
rect 3914 7418 3924 7458
rect 3864 7398 3924 7418
rect 3815 7258 3875 7278
rect 3815 7218 3825 7258
rect 3865 7218 3875 7258
rect 3815 6448 3875 7218
rect 3815 6408 3825 6448
rect 3865 6408 3875 6448
rect 3815 6388 3875 6408
rect 3740 5466 3800 5486
rect 3740 5426 3750 5466
rect 3790 5426 3800 5466
rect 3740 4444 3800 5426
rect 4766 5466 4826 8018
rect 5648 7858 5708 10135
rect 5863 8058 5923 10406
rect 6852 10320 6912 10340
rect 6852 10280 6862 10320
rect 6902 10280 6912 10320
rect 5863 8018 5873 8058
rect 5913 8018 5923 8058
rect 5863 7998 5923 8018
rect 6068 10049 6128 10069
rect 6068 10009 6078 10049
rect 6118 10009 6128 10049
rect 5648 7818 5658 7858
rect 5698 7818 5708 7858
rect 5648 7798 5708 7818
rect 6068 7458 6128 10009
rect 6852 8058 6912 10280
rect 6852 8018 6862 8058
rect 6902 8018 6912 8058
rect 6852 7998 6912 8018
rect 6972 9904 7032 9924
rect 6972 9864 6982 9904
rect 7022 9864 7032 9904
rect 6068 7418 6078 7458
rect 6118 7418 6128 7458
rect 6068 7398 6128 7418
rect 6412 7658 6472 7678
rect 6412 7618 6422 7658
rect 6462 7618 6472 7658
rect 4766 5426 4776 5466
rect 4816 5426 4826 5466
rect 4766 5406 4826 5426
rect 4901 6448 4961 6468
rect 4901 6408 4911 6448
rect 4951 6408 4961 6448
rect 3740 4404 3750 4444
rect 3790 4404 3800 4444
rect 3740 1852 3800 4404
rect 4901 4244 4961 6408
rect 6172 5466 6232 5486
rect 6172 5426 6182 5466
rect 6222 5426 6232 5466
rect 6172 4444 6232 5426
rect 6412 5466 6472 7618
rect 6972 7458 7032 9864
rect 7097 7858 7157 10696
rect 7756 10620 7816 10640
rect 7756 10580 7766 10620
rect 7806 10580 7816 10620
rect 7756 8258 7816 10580
rect 7756 8218 7766 8258
rect 7806 8218 7816 8258
rect 7756 8198 7816 8218
rect 7097 7818 7107 7858
rect 7147 7818 7157 7858
rect 7097 7798 7157 7818
rect 8026 7858 8086 7878
rect 8026 7818 8036 7858
rect 8076 7818 8086 7858
rect 6972 7418 6982 7458
rect 7022 7418 7032 7458
rect 6972 7398 7032 7418
rect 6787 7058 6847 7078
rect 6787 7018 6797 7058
rect 6837 7018 6847 7058
rect 6787 6448 6847 7018
rect 6787 6408 6797 6448
rect 6837 6408 6847 6448
rect 6787 6388 6847 6408
rect 6412 5426 6422 5466
rect 6462 5426 6472 5466
rect 6412 5406 6472 5426
rect 8026 5466 8086 7818
rect 8601 7858 8661 11296
rect 10489 11336 10549 11356
rect 10489 11296 10499 11336
rect 10539 11296 10549 11336
rect 10244 10620 10304 10640
rect 10244 10580 10254 10620
rect 10294 10580 10304 10620
rect 8601 7818 8611 7858
rect 8651 7818 8661 7858
rect 8601 7798 8661 7818
rect 9436 9604 9496 9624
rect 9436 9564 9446 9604
rect 9486 9564 9496 9604
rect 8401 7458 8461 7478
rect 8401 7418 8411 7458
rect 8451 7418 8461 7458
rect 8401 6448 8461 7418
rect 9436 7458 9496 9564
rect 10244 7858 10304 10580
rect 10489 8458 10549 11296
rect 11745 10736 11805 10756
rect 11745 10696 11755 10736
rect 11795 10696 11805 10736
rect 11500 10320 11560 10340
rect 11500 10280 11510 10320
rect 11550 10280 11560 10320
rect 10489 8418 10499 8458
rect 10539 8418 10549 8458
rect 10489 8398 10549 8418
rect 10724 9604 10784 9624
rect 10724 9564 10734 9604
rect 10774 9564 10784 9604
rect 10244 7818 10254 7858
rect 10294 7818 10304 7858
rect 10244 7798 10304 7818
rect 9436 7418 9446 7458
rect 9486 7418 9496 7458
rect 9436 7398 9496 7418
rect 10260 7658 10320 7678
rect 10260 7618 10270 7658
rect 10310 7618 10320 7658
rect 8401 6408 8411 6448
rect 8451 6408 8461 6448
rect 8401 6388 8461 6408
rect 8026 5426 8036 5466
rect 8076 5426 8086 5466
rect 8026 5406 8086 5426
rect 10020 5616 10080 5636
rect 10020 5576 10030 5616
rect 10070 5576 10080 5616
rect 6172 4404 6182 4444
rect 6222 4404 6232 4444
rect 6172 4384 6232 4404
rect 6804 4444 6864 4464
rect 6804 4404 6814 4444
rect 6854 4404 6864 4444
rect 4901 4204 4911 4244
rect 4951 4204 4961 4244
rect 4901 4184 4961 4204
rect 5157 4244 5217 4264
rect 5157 4204 5167 4244
rect 5207 4204 5217 4244
rect 4833 3844 4893 3864
rect 4833 3804 4843 3844
rect 4883 3804 4893 3844
rect 3935 3644 3995 3664
rect 3935 3604 3945 3644
rect 3985 3604 3995 3644
rect 3935 2834 3995 3604
rect 3935 2794 3945 2834
rect 3985 2794 3995 2834
rect 3935 2774 3995 2794
rect 4833 2368 4893 3804
rect 4833 2328 4843 2368
rect 4883 2328 4893 2368
rect 4833 2308 4893 2328
rect 4962 3244 5022 3264
rect 4962 3204 4972 3244
rect 5012 3204 5022 3244
rect 3740 1812 3750 1852
rect 3790 1812 3800 1852
rect 3740 1792 3800 1812
rect 4962 1852 5022 3204
rect 5157 2834 5217 4204
rect 5157 2794 5167 2834
rect 5207 2794 5217 2834
rect 5157 2774 5217 2794
rect 4962 1812 4972 1852
rect 5012 1812 5022 1852
rect 4962 1792 5022 1812
rect 6804 1852 6864 4404
rect 10020 4444 10080 5576
rect 10260 5616 10320 7618
rect 10724 7458 10784 9564
rect 11500 8458 11560 10280
rect 11500 8418 11510 8458
rect 11550 8418 11560 8458
rect 11500 8398 11560 8418
rect 11620 9904 11680 9924
rect 11620 9864 11630 9904
rect 11670 9864 11680 9904
rect 11286 7858 11346 7878
rect 11286 7818 11296 7858
rect 11336 7818 11346 7858
rect 10724 7418 10734 7458
rect 10774 7418 10784 7458
rect 10724 7398 10784 7418
rect 11059 7658 11119 7678
rect 11059 7618 11069 7658
rect 11109 7618 11119 7658
rect 10260 5576 10270 5616
rect 10310 5576 10320 5616
rect 10260 5556 10320 5576
rect 10395 6148 10455 6168
rect 10395 6108 10405 6148
rect 10445 6108 10455 6148
rect 10020 4404 10030 4444
rect 10070 4404 10080 4444
rect 10020 4384 10080 4404
rect 10395 4444 10455 6108
rect 11059 5832 11119 7618
rect 11059 5792 11069 5832
rect 11109 5792 11119 5832
rect 11059 5772 11119 5792
rect 11286 5616 11346 7818
rect 11620 7458 11680 9864
rect 11745 8258 11805 10696
rect 12619 10446 12679 10466
rect 12619 10406 12629 10446
rect 12669 10406 12679 10446
rect 12404 10175 12464 10195
rect 12404 10135 12414 10175
rect 12454 10135 12464 10175
rect 12404 8458 12464 10135
rect 12404 8418 12414 8458
rect 12454 8418 12464 8458
rect 12404 8398 12464 8418
rect 11745 8218 11755 8258
rect 11795 8218 11805 8258
rect 11745 8198 11805 8218
rect 12619 7658 12679 10406
rect 12619 7618 12629 7658
rect 12669 7618 12679 7658
rect 12619 7598 12679 7618
rect 12824 10049 12884 10069
rect 12824 10009 12834 10049
rect 12874 10009 12884 10049
rect 11620 7418 11630 7458
rect 11670 7418 11680 7458
rect 11620 7398 11680 7418
rect 12824 7458 12884 10009
rect 12824 7418 12834 7458
rect 12874 7418 12884 7458
rect 12824 7398 12884 7418
rect 11421 6858 11481 6878
rect 11421 6818 11431 6858
rect 11471 6818 11481 6858
rect 11421 6148 11481 6818
rect 11421 6108 11431 6148
rect 11471 6108 11481 6148
rect 11421 6088 11481 6108
rect 11286 5576 11296 5616
rect 11336 5576 11346 5616
rect 11286 5556 11346 5576
rect 10395 4404 10405 4444
rect 10445 4404 10455 4444
rect 10395 4384 10455 4404
rect 7965 4244 8025 4264
rect 7965 4204 7975 4244
rect 8015 4204 8025 4244
rect 6939 4044 6999 4064
rect 6939 4004 6949 4044
rect 6989 4004 6999 4044
rect 6939 2834 6999 4004
rect 6939 2794 6949 2834
rect 6989 2794 6999 2834
rect 6939 2774 6999 2794
rect 7830 3444 7890 3464
rect 7830 3404 7840 3444
rect 7880 3404 7890 3444
rect 6804 1812 6814 1852
rect 6854 1812 6864 1852
rect 6804 1792 6864 1812
rect 7830 1852 7890 3404
rect 7965 2834 8025 4204
rect 7965 2794 7975 2834
rect 8015 2794 8025 2834
rect 7965 2774 8025 2794
rect 7830 1812 7840 1852
rect 7880 1812 7890 1852
rect 7830 1792 7890 1812
rect 2570 1004 2580 1044
rect 2620 1004 2630 1044
rect 2570 984 2630 1004
rect 3270 830 3330 850
rect 3270 790 3280 830
rect 3320 790 3330 830
rect 3270 448 3330 790
rect 3270 408 3280 448
rect 3320 408 3330 448
rect 3270 388 3330 408
<< via3 >>
rect 180 4404 220 4444
rect 780 8618 820 8658
rect 380 4204 420 4244
rect 180 790 220 830
rect 580 4004 620 4044
rect 1980 12436 2020 12476
rect 1780 8418 1820 8458
rect 980 3804 1020 3844
rect 1180 7218 1220 7258
rect 1580 7018 1620 7058
rect 1380 3604 1420 3644
rect 1980 7618 2020 7658
rect 2180 12436 2220 12476
rect 2180 12036 2220 12076
rect 1780 3404 1820 3444
rect 2180 6818 2220 6858
rect 2380 12036 2420 12076
rect 2380 8218 2420 8258
rect 2380 3204 2420 3244
rect 2580 7418 2620 7458
rect 2180 2804 2220 2844
rect 4834 8618 4874 8658
rect 4359 8018 4399 8058
rect 4776 8018 4816 8058
rect 3874 7418 3914 7458
rect 3825 7218 3865 7258
rect 5873 8018 5913 8058
rect 5658 7818 5698 7858
rect 6862 8018 6902 8058
rect 6078 7418 6118 7458
rect 6422 7618 6462 7658
rect 3750 4404 3790 4444
rect 7766 8218 7806 8258
rect 7107 7818 7147 7858
rect 8036 7818 8076 7858
rect 6982 7418 7022 7458
rect 6797 7018 6837 7058
rect 8611 7818 8651 7858
rect 8411 7418 8451 7458
rect 10499 8418 10539 8458
rect 10254 7818 10294 7858
rect 9446 7418 9486 7458
rect 10270 7618 10310 7658
rect 6182 4404 6222 4444
rect 6814 4404 6854 4444
rect 4911 4204 4951 4244
rect 5167 4204 5207 4244
rect 4843 3804 4883 3844
rect 3945 3604 3985 3644
rect 4972 3204 5012 3244
rect 11510 8418 11550 8458
rect 11296 7818 11336 7858
rect 10734 7418 10774 7458
rect 11069 7618 11109 7658
rect 10030 4404 10070 4444
rect 12414 8418 12454 8458
rect 11755 8218 11795 8258
rect 12629 7618 12669 7658
rect 11630 7418 11670 7458
rect 12834 7418 12874 7458
rect 11431 6818 11471 6858
rect 10405 4404 10445 4444
rect 7975 4204 8015 4244
rect 6949 4004 6989 4044
rect 7840 3404 7880 3444
rect 2580 1004 2620 1044
rect 3280 790 3320 830
<< metal4 >>
rect 0 12476 2040 12486
rect 0 12436 1980 12476
rect 2020 12436 2040 12476
rect 0 12426 2040 12436
rect 2160 12476 13808 12486
rect 2160 12436 2180 12476
rect 2220 12436 13808 12476
rect 2160 12426 13808 12436
rect 0 12076 2240 12086
rect 0 12036 2180 12076
rect 2220 12036 2240 12076
rect 0 12026 2240 12036
rect 2360 12076 13808 12086
rect 2360 12036 2380 12076
rect 2420 12036 13808 12076
rect 2360 12026 13808 12036
rect 760 8658 4894 8668
rect 760 8618 780 8658
rect 820 8618 4834 8658
rect 4874 8618 4894 8658
rect 760 8608 4894 8618
rect 1760 8458 12474 8468
rect 1760 8418 1780 8458
rect 1820 8418 10499 8458
rect 10539 8418 11510 8458
rect 11550 8418 12414 8458
rect 12454 8418 12474 8458
rect 1760 8408 12474 8418
rect 2360 8258 11815 8268
rect 2360 8218 2380 8258
rect 2420 8218 7766 8258
rect 7806 8218 11755 8258
rect 11795 8218 11815 8258
rect 2360 8208 11815 8218
rect 4339 8058 6922 8068
rect 4339 8018 4359 8058
rect 4399 8018 4776 8058
rect 4816 8018 5873 8058
rect 5913 8018 6862 8058
rect 6902 8018 6922 8058
rect 4339 8008 6922 8018
rect 5638 7858 11356 7868
rect 5638 7818 5658 7858
rect 5698 7818 7107 7858
rect 7147 7818 8036 7858
rect 8076 7818 8611 7858
rect 8651 7818 10254 7858
rect 10294 7818 11296 7858
rect 11336 7818 11356 7858
rect 5638 7808 11356 7818
rect 1960 7658 12689 7668
rect 1960 7618 1980 7658
rect 2020 7618 6422 7658
rect 6462 7618 10270 7658
rect 10310 7618 11069 7658
rect 11109 7618 12629 7658
rect 12669 7618 12689 7658
rect 1960 7608 12689 7618
rect 2560 7458 12894 7468
rect 2560 7418 2580 7458
rect 2620 7418 3874 7458
rect 3914 7418 6078 7458
rect 6118 7418 6982 7458
rect 7022 7418 8411 7458
rect 8451 7418 9446 7458
rect 9486 7418 10734 7458
rect 10774 7418 11630 7458
rect 11670 7418 12834 7458
rect 12874 7418 12894 7458
rect 2560 7408 12894 7418
rect 1160 7258 3885 7268
rect 1160 7218 1180 7258
rect 1220 7218 3825 7258
rect 3865 7218 3885 7258
rect 1160 7208 3885 7218
rect 1560 7058 6857 7068
rect 1560 7018 1580 7058
rect 1620 7018 6797 7058
rect 6837 7018 6857 7058
rect 1560 7008 6857 7018
rect 2160 6858 11491 6868
rect 2160 6818 2180 6858
rect 2220 6818 11431 6858
rect 11471 6818 11491 6858
rect 2160 6808 11491 6818
rect 160 4444 10465 4454
rect 160 4404 180 4444
rect 220 4404 3750 4444
rect 3790 4404 6182 4444
rect 6222 4404 6814 4444
rect 6854 4404 10030 4444
rect 10070 4404 10405 4444
rect 10445 4404 10465 4444
rect 160 4394 10465 4404
rect 360 4244 8035 4254
rect 360 4204 380 4244
rect 420 4204 4911 4244
rect 4951 4204 5167 4244
rect 5207 4204 7975 4244
rect 8015 4204 8035 4244
rect 360 4194 8035 4204
rect 560 4044 7009 4054
rect 560 4004 580 4044
rect 620 4004 6949 4044
rect 6989 4004 7009 4044
rect 560 3994 7009 4004
rect 960 3844 4903 3854
rect 960 3804 980 3844
rect 1020 3804 4843 3844
rect 4883 3804 4903 3844
rect 960 3794 4903 3804
rect 1360 3644 4005 3654
rect 1360 3604 1380 3644
rect 1420 3604 3945 3644
rect 3985 3604 4005 3644
rect 1360 3594 4005 3604
rect 1760 3444 7900 3454
rect 1760 3404 1780 3444
rect 1820 3404 7840 3444
rect 7880 3404 7900 3444
rect 1760 3394 7900 3404
rect 2360 3244 5032 3254
rect 2360 3204 2380 3244
rect 2420 3204 4972 3244
rect 5012 3204 5032 3244
rect 2360 3194 5032 3204
rect 2160 2844 2240 2864
rect 2160 2804 2180 2844
rect 2220 2804 2240 2844
rect 2160 2784 2240 2804
rect 2560 1044 2640 1064
rect 2560 1004 2580 1044
rect 2620 1004 2640 1044
rect 2560 984 2640 1004
rect 160 830 3340 840
rect 160 790 180 830
rect 220 790 3280 830
rect 3320 790 3340 830
rect 160 780 3340 790
<< via4 >>
rect 2180 2804 2220 2844
rect 2580 1004 2620 1044
<< metal5 >>
rect 2160 2844 3560 2864
rect 2160 2804 2180 2844
rect 2220 2804 3560 2844
rect 2160 2784 3560 2804
<< via5 >>
rect 2538 1044 2662 1086
rect 2538 1004 2580 1044
rect 2580 1004 2620 1044
rect 2620 1004 2662 1044
rect 2538 962 2662 1004
<< metal6 >>
rect 2436 1086 3900 1188
rect 2436 962 2538 1086
rect 2662 962 3900 1086
rect 2436 860 3900 962
use cmim_array_w9p2_l9p2_r4_c5  XC build/mag
timestamp 0
transform 1 0 3500 0 1 460
box 0 0 9920 7960
use hv_switch_pair_w2_l0p6_f1  XHLD2 build/mag
timestamp 0
transform 1 0 10368 0 1 5723
box -348 -669 1824 625
use hv_switch_pair_w10_l0p6_f2  XMN build/mag
timestamp 0
transform 1 0 3946 0 1 2109
box -446 -969 2118 925
use hv_pmos_welltied_w60_l0p5_f6  XMP1 build/mag
timestamp 0
transform 1 0 4402 0 1 10111
box -902 -1143 682 1169
use hv_pmos_welltied_w100_l0p5_f10  XMP2 build/mag
timestamp 0
transform 1 0 8646 0 1 10111
box -1254 -1143 1034 1169
use hv_switch_pair_w5_l0p6_f1  XNX build/mag
timestamp 0
transform 1 0 6912 0 1 2109
box -348 -969 1824 925
use hv_switch_pair_w5_l0p6_f1  XPD1
timestamp 0
transform 1 0 3848 0 1 5723
box -348 -969 1824 925
use hv_switch_pair_w20_l0p6_f4  XPD2 build/mag
timestamp 0
transform 1 0 6814 0 1 5723
box -642 -969 2706 925
use hv_pmos_welltied_w4_l0p5_f1  XPU1 build/mag
timestamp 0
transform 1 0 6950 0 1 10111
box -462 -543 242 569
use hv_pmos_welltied_w1p1_l2_f1  XPU2 build/mag
timestamp 0
transform 1 0 5896 0 1 10111
box -612 -253 392 279
use hv_pmos_welltied_w1p1_l2_f1  XPX
timestamp 0
transform 1 0 12652 0 1 10111
box -612 -253 392 279
use hv_pmos_welltied_w4_l0p5_f1  XPXO
timestamp 0
transform 1 0 11598 0 1 10111
box -462 -543 242 569
use guard_ring_p_w51p72_h56p88  XRING
timestamp 0
transform 1 0 3100 0 1 460
box -64 -64 10408 11440
use hv_pmos_welltied_w30_l0p5_f3  XRS build/mag
timestamp 0
transform 1 0 10518 0 1 10111
box -638 -1143 418 1169
<< labels >>
rlabel metal2 4943 2328 4983 2368 0 MID
rlabel metal2 7713 2328 7753 2368 0 MX
rlabel metal2 4649 5942 4689 5982 0 M1
rlabel metal2 8203 5942 8243 5982 0 M2
rlabel metal2 11169 5792 11209 5832 0 LO
rlabel metal3 2570 12696 2630 12756 0 A
port 1 nsew
rlabel metal3 970 12696 1030 12756 0 MID
port 2 nsew
rlabel metal3 370 12696 430 12756 0 TAP
port 3 nsew
rlabel metal3 770 12696 830 12756 0 PRE
port 4 nsew
rlabel metal3 1370 0 1430 60 0 CGND
port 5 nsew
rlabel metal3 1570 0 1630 60 0 CCPL
port 6 nsew
rlabel metal3 1170 0 1230 60 0 CVDD
port 7 nsew
rlabel metal3 570 0 630 60 0 RST
port 8 nsew
rlabel metal3 170 0 230 60 0 VSS
port 9 nsew
rlabel metal4 0 12426 60 12486 0 LO
port 10 nsew
rlabel metal4 0 12026 60 12086 0 OPREV
port 11 nsew
rlabel metal4 13748 12026 13808 12086 0 O
port 12 nsew
rlabel metal4 13748 12426 13808 12486 0 OPREV
rlabel metal4 4339 8008 4399 8068 0 G1
rlabel metal4 5638 7808 5698 7868 0 G2
rlabel metal4 1760 3394 1820 3454 0 X
<< properties >>
string generator magic/build_stage.tcl (pumpstage)
<< end >>
